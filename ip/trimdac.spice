* trimdac: 6-bit binary-weighted current steering into the stage-1 mirror nodes
.subckt trimdac VIN VSS vbn t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dac_l dac_r

* REFERENCE
* Iu = Iref/130 ~0.77 nA at tt: the step 2 Iu/gm1 is 0.55 to 0.87 mV at VOUT over the corners
* (R7); Iref/100 gave 1.15 mV at ff_hot. PMOS, because NMOS units of 1/4 um carry 3.3 nA each at
* Vgs = 0 at ff_hot and left their reference diode in triode (2.8 mV a step there). The diode
* is one draw (m=130): a gain error only.
XMref gref vbn VSS VSS sg13_lv_nmos w=1u l=2u
XMd   gref gref VIN VIN sg13_lv_pmos w=1u l=4u m=130

* BITS
* 32, 16, 8, 4, 2 and 1 units of 1/4 um, each its own instance with its own mismatch draw
* (sigma(Iu) ~3-4 %, hand estimate): t_k steers bit k into dac_r (n1), tb_k into dac_l (n1d), so
* the net current into n1 is (2c - 63) Iu and VOUT rises with the code
XU5 d5 gref VIN dacu32
XU4 d4 gref VIN dacu16
XU3 d3 gref VIN dacu8
XU2 d2 gref VIN dacu4
XU1 d1 gref VIN dacu2
XU0 d0 gref VIN dacu1

* STEERING SWITCHES
* d_k rises until the on switch passes the bit's current (~0.2-0.6 V, hand estimate), which
* leaves the units >= 0.5 V of VSD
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
