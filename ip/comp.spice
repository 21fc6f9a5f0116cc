* comp: Miller compensation from VOUT to the pass gate ng, with its nulling resistor
.subckt comp VOUT ng VSS

* Cc 10 pF as two 57.7 um squares: one 81.6 um square would exceed the kit's 5625 um2 per device.
* Bottom plates on VOUT, the low-impedance side.
XCc1 cz VOUT cap_cmim w=57.7u l=57.7u
XCc2 cz VOUT cap_cmim w=57.7u l=57.7u

* Rz 20 kohm of rppd (like the bias resistor, R5), sized with the bleed: with 32 bleed units the
* no-load margin rises from 58 deg at 5 kohm to 63 deg at 20 kohm at ss_cold (doc/rz-bleed-sweep.md).
* The class-AB sink, capped near 5 uA by Rdeg, then moves ng by about 0.1 V through Rz, and the
* step and line benches show no limit cycle (60 kohm with an unlimited sink had one).
XRz  ng cz VSS rppd w=1u l=76.9u b=0
.ends comp
