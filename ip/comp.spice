* comp: Miller compensation from VOUT to the pass gate ng, with a series nulling resistor.
* Cc + Rz make the common source and the pass one integrator: f_u = beta*A1*gm2/(2*pi*Cc).
* Rz ~ CL/(gmp0*Cc) puts the zero 1/(2*pi*Rz*Cc) near the no-load output pole gmp0/(2*pi*CL)
* (gmp0 = I0/(n*UT), I0 = bleed + divider ~6 uA): 100p/(170u*10p) ~ 60 kohm; the zero (265 kHz) sits
* above the crossover, and beta*A1*gm2*Rz ~ 1 caps the loop gain above it (review R4). 72 kohm
* left ff_hot at 58 deg with no load. Rz is rppd like the bias resistor,
* so it tracks 1/gm of the bias-derived currents over the corners (R5).
.subckt comp VOUT ng VSS
* Cc: 10 pF cap_cmim, 81.6 um square (1.5 fF/um^2); bottom plate (MINUS) on VOUT, the low-impedance side
XCc  cz VOUT cap_cmim w=81.6u l=81.6u
* Rz: 60 kohm rppd (260 ohm/sq): w=1u l=231u, about 231 squares
XRz  ng cz VSS rppd w=1u l=231u b=0
.ends comp
