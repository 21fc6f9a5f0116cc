* trimdac: 6-bit binary-weighted current steering into the stage-1 mirror nodes.
* Bit k has 2^k unit sinks, each its own instance (each draws its own mismatch, as drawn); t_k high
* steers bit k to dac_l (the diode side n1d), tb_k high to dac_r (the output side n1). The net current
* into n1 is I_l - I_r = (2c - 63)*Iu, so the input-referred step is 2*Iu/gm1.
* Iu = Iref/100 = 1.0 nA at tt: step 2*1.0n/5.7u = 0.35 mV at the input, 0.7 mV at VOUT. Iu and gm1
* both follow the PTAT bias, so the step scales with UT only (about 0.84 mV at 85 C) (review R7).
* Units w=1u l=4u: 4 um^2 each, sigma(Iu) ~6 %, so the MSB's error is ~0.35 LSB (monotonic).
.subckt trimdac VIN VSS vbp t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dac_l dac_r
* reference: one bias unit (100 nA) into a diode of 100 units (m=100, one draw: a gain error only)
XMref dref vbp VIN VIN sg13_lv_pmos w=2u l=2u
XMd   dref dref VSS VSS sg13_lv_nmos w=1u l=4u m=100
* bits: 32, 16, 8, 4, 2, 1 units
XU5 d5 dref VSS dacu32
XU4 d4 dref VSS dacu16
XU3 d3 dref VSS dacu8
XU2 d2 dref VSS dacu4
XU1 d1 dref VSS dacu2
XU0 d0 dref VSS dacu1
* steering switches: w=0.3u l=0.13u; the off one has Vgs ~ -0.25 V (its source sits at the mirror
* level), so its leakage is far below 5 % of Iu at ff_hot
XMl5 dac_l t5 d5 VSS sg13_lv_nmos w=0.3u l=0.13u
XMr5 dac_r tb5 d5 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl4 dac_l t4 d4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMr4 dac_r tb4 d4 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl3 dac_l t3 d3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMr3 dac_r tb3 d3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl2 dac_l t2 d2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMr2 dac_r tb2 d2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl1 dac_l t1 d1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMr1 dac_r tb1 d1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMl0 dac_l t0 d0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMr0 dac_r tb0 d0 VSS sg13_lv_nmos w=0.3u l=0.13u
* estimated wire loads: the unit rows and the reference line
XCw0 dref VSS cparasitic c=10f
XCw5 d5 VSS cparasitic c=5f
XCw4 d4 VSS cparasitic c=3f
XCw3 d3 VSS cparasitic c=2f
XCw2 d2 VSS cparasitic c=1f
XCw1 d1 VSS cparasitic c=1f
XCw6 d0 VSS cparasitic c=1f
.ends trimdac

* unit sink and its binary groups (each group is two instances of the one below)
.subckt dacu1 d g s
XM d g s s sg13_lv_nmos w=1u l=4u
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
