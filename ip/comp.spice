* comp: Miller compensation from VOUT to the pass gate ng, with a small series resistor.
* Cc makes the common source and the pass one integrator: f_u = beta*A1*gm2/(2*pi*(Cc+Cg)).
* The no-load output pole gmp0/(2*pi*CL) is answered by the divider's feed-forward capacitor
* (divider.spice), not by Rz: the first cut's Rz of 60 kohm (zero on that pole) let every
* class-AB current step move ng by I*Rz (5 uA -> 0.3 V) faster than the loop could follow, and
* the loop fell into a limit cycle after a load step (doc/design-notes.md). 5 kohm is the value
* with which the feed-forward capacitor removed that limit cycle in copies of the step deck; its
* own zero 1/(2*pi*Rz*Cc) ~ 3 MHz lies far above the crossover, and Rz*Cg ~ 12 ns. 0.5 kohm and
* 20 kohm were tried only without the feed-forward capacitor, and no Rz at all was not tried.
.subckt comp VOUT ng VSS
* Cc: 10 pF cap_cmim as two 57.7 um squares in parallel (1.5 fF/um^2), because one 81.6 um square
* would exceed the kit's 5625 um^2 per MIM device. Bottom plates (MINUS) on VOUT, the low-impedance side
XCc1 cz VOUT cap_cmim w=57.7u l=57.7u
XCc2 cz VOUT cap_cmim w=57.7u l=57.7u
* Rz: 5 kohm rppd (260 ohm/sq): w=1u l=19u, 19 squares; rppd like the bias resistor (R5)
XRz  ng cz VSS rppd w=1u l=19u b=0
.ends comp
