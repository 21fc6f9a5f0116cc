* trimdac: 6-bit binary-weighted current steering into the stage-1 mirror nodes.
* Bit k has 2^k unit PMOS sources from VIN, each its own instance (each draws its own mismatch, as
* drawn); t_k high steers bit k into dac_r (the output side n1), tb_k high into dac_l (the diode
* side n1d). The net current into n1 is I_r - I_mirrored(I_l) = (2c - 63)*Iu, so the
* input-referred step is 2*Iu/gm1 and VOUT rises with the code.
* Iu = Iref/130 = 0.77 nA at tt: step 2*Iu/gm1 at the input; the trim bench gives 0.66 mV at VOUT
* at tt, 0.55 at ss_cold, 0.87 at ff_hot (Iu and gm1 both follow the PTAT bias, so the step
* scales with n*UT) (review R7). With Iref/100 it gave 0.81 mV at tt but 1.15 mV at ff_hot, above
* the 1 mV row; the trim span is now 41.5 mV at tt (about +-21 mV).
* PMOS, not NMOS: the first cut sank the units' current with NMOS 1/4 um, which at ff_hot carry
* 3.3 nA each at Vgs = 0 (Vth ~0.13 V there). Their 1 nA reference diode then sat at Vgs = VDS =
* 13 mV, in triode, while the units were saturated: each unit carried 2.6x its share and the
* trim step at ff_hot was 2.8 mV (trim bench). The lv PMOS has Vth ~0.26 V at ff_hot and carries
* 0.05 nA at Vsg = 0, so the PMOS reference diode sits near 0.1 V, saturated (doc/design-notes.md).
* Units w=1u l=4u: 4 um^2 each; hand estimate from the kit's PMOS Vth mismatch: sigma(Iu) ~3-4 %,
* so the MSB against the 31 units below it differs by ~0.3 LSB (sigma): monotonic in practice.
.subckt trimdac VIN VSS vbn t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dac_l dac_r
* reference: one bias unit (100 nA, NMOS on vbn) out of a PMOS diode of 130 units (m=130, one
* draw: a gain error only)
XMref gref vbn VSS VSS sg13_lv_nmos w=1u l=2u
XMd   gref gref VIN VIN sg13_lv_pmos w=1u l=4u m=130
* bits: 32, 16, 8, 4, 2, 1 units
XU5 d5 gref VIN dacu32
XU4 d4 gref VIN dacu16
XU3 d3 gref VIN dacu8
XU2 d2 gref VIN dacu4
XU1 d1 gref VIN dacu2
XU0 d0 gref VIN dacu1
* steering switches: PMOS w=0.3u l=0.13u. The on one has its gate at VSS and its source at
* d_k, which rises until it passes the bit's current (hand estimate: d_k ~0.2-0.6 V over the
* corners, leaving the units >= 0.5 V of VSD; not printed by any bench); the off one has its gate
* at VIN, Vsg ~ -0.7 V: no leakage to speak of
XMr5 dac_r tb5 d5 VIN sg13_lv_pmos w=0.3u l=0.13u
XMl5 dac_l t5  d5 VIN sg13_lv_pmos w=0.3u l=0.13u
XMr4 dac_r tb4 d4 VIN sg13_lv_pmos w=0.3u l=0.13u
XMl4 dac_l t4  d4 VIN sg13_lv_pmos w=0.3u l=0.13u
XMr3 dac_r tb3 d3 VIN sg13_lv_pmos w=0.3u l=0.13u
XMl3 dac_l t3  d3 VIN sg13_lv_pmos w=0.3u l=0.13u
XMr2 dac_r tb2 d2 VIN sg13_lv_pmos w=0.3u l=0.13u
XMl2 dac_l t2  d2 VIN sg13_lv_pmos w=0.3u l=0.13u
XMr1 dac_r tb1 d1 VIN sg13_lv_pmos w=0.3u l=0.13u
XMl1 dac_l t1  d1 VIN sg13_lv_pmos w=0.3u l=0.13u
XMr0 dac_r tb0 d0 VIN sg13_lv_pmos w=0.3u l=0.13u
XMl0 dac_l t0  d0 VIN sg13_lv_pmos w=0.3u l=0.13u
.ends trimdac

* unit source and its binary groups (each group is two instances of the one below)
.subckt dacu1 d g s
XM d g s s sg13_lv_pmos w=1u l=4u
.ends dacu1
.subckt dacu2 d g s
XA d g s dacu1
XB d g s dacu1
.ends dacu2
.subckt dacu4 d g s
XA d g s dacu2
XB d g s dacu2
.ends dacu4
.subckt dacu8 d g s
XA d g s dacu4
XB d g s dacu4
.ends dacu8
.subckt dacu16 d g s
XA d g s dacu8
XB d g s dacu8
.ends dacu16
.subckt dacu32 d g s
XA d g s dacu16
XB d g s dacu16
.ends dacu32
