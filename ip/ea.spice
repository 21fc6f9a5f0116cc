* ea: two-stage error amplifier of soktrimldo, with class-AB drive of the pass gate
.subckt ea VIN VSS inp inn vbp vbn ssb cal calb n1 n1d nd ng

* STAGE 1
* tail 4 units = 0.4 uA; W/L 4 keeps VSD,sat ~0.1 V at ss_cold, 1.15 V
XMt   s   vbp VIN VIN sg13_lv_pmos w=2u l=2u m=4
* pair W/L 15 in weak inversion: the trim step follows n*UT/gm1 (R7); own well at s. Written as
* the six 2.5 um units a side that are drawn: as three 5 um fingers the schematic gave 1.8 dB more
* loop gain at 1 kHz than the drawing at ss_cold, from the finger width alone
XMp1a n1d inp s   s   sg13_lv_pmos w=2.5u l=1u
XMp1b n1d inp s   s   sg13_lv_pmos w=2.5u l=1u
XMp1c n1d inp s   s   sg13_lv_pmos w=2.5u l=1u
XMp1d n1d inp s   s   sg13_lv_pmos w=2.5u l=1u
XMp1e n1d inp s   s   sg13_lv_pmos w=2.5u l=1u
XMp1f n1d inp s   s   sg13_lv_pmos w=2.5u l=1u
XMp2a n1  inn s   s   sg13_lv_pmos w=2.5u l=1u
XMp2b n1  inn s   s   sg13_lv_pmos w=2.5u l=1u
XMp2c n1  inn s   s   sg13_lv_pmos w=2.5u l=1u
XMp2d n1  inn s   s   sg13_lv_pmos w=2.5u l=1u
XMp2e n1  inn s   s   sg13_lv_pmos w=2.5u l=1u
XMp2f n1  inn s   s   sg13_lv_pmos w=2.5u l=1u
* mirror W/L 0.2 holds n1, n1d ~0.16 V up at ff_hot (W/L 1.6 put Mn2 in triode there); two
* 1 um units a side, as drawn
XMn1a n1d n1d VSS VSS sg13_lv_nmos w=1u l=10u
XMn1b n1d n1d VSS VSS sg13_lv_nmos w=1u l=10u
XMn2a n1  n1d VSS VSS sg13_lv_nmos w=1u l=10u
XMn2b n1  n1d VSS VSS sg13_lv_nmos w=1u l=10u

* GAIN SETTING
* Mr injects Ir ~8-10 nA into n1d and its twin Mcg takes Ir from n1, so n1 sees n*UT/Ir and
* A1 ~ (It/2)/Ir. A1 is exponential in n1 - n1d (Mcg's source), so Mcs below sets it too.
XMir  vb  vbp VIN VIN sg13_lv_pmos w=0.4u l=5u
XMr   vb  vb  n1d VSS sg13_lv_nmos w=1u l=8u       ; L 8 um: less DIBL between Mr and Mcg
XMcg  y   vb  n1  VSS sg13_lv_nmos w=1u l=8u

* STAGE 2
* Ic ~80 nA sets gm2 and so f_u (~100 kHz at tt): 36 dB of loop gain at 1 kHz for the psrr row
XMic  nd  vbp VIN VIN sg13_lv_pmos w=4u l=5u
* Mcs sets the closed loop's n1. W 1.2 um: with Rz then 5 kohm, 1.0 gave 45 deg at ss_cold with no
* load (A1 up) and 1.4 gave 37 dB of loop gain at 1 kHz there (loop bench, ss_cold)
XMcs  nd  n1  nsr VSS sg13_lv_nmos w=1.2u l=25u
* Rdeg ~100 kohm caps the exponential sink near 5 uA (hand estimate): unlimited, it pulled ng
* 60 mV past its mark after a VIN fall and VOUT overshot by 83 mV (line deck, tt 0 C)
XRdeg nsr ns  VSS rppd w=0.5u l=190u b=0

* CALIBRATION TAP
* The search reads nd against VREF with Mic and Mcs on their run bias, so it balances the
* point the closed loop regulates at (R18). The gate opens nd from ng while cal is high,
* when calsw holds ng at VIN. L 0.5 um against the leakage from ng (at VIN) into nd, which adds
* to Ic there (hand estimate: well below 1 nA at ff_hot, not simulated on its own); W 1 um is
* enough because the gate sits between two current sources.
XMgp  ng  cal  nd  VIN sg13_lv_pmos w=1u l=0.5u
XMgn  ng  calb nd  VSS sg13_lv_nmos w=1u l=0.5u

* CLASS-AB PULL-UP
* Once Mcg takes more than Iy, the excess flows in the diode Mdy and Pu mirrors it about 50 times
* into ng. Iy = 6 Ir keeps Pu off at rest at ff_hot, where Mcg carries 2.3 Ir (3 Ir gave -9 deg).
* Without Mdy, y was a comparator node and Pu fired at full strength in bursts of about 0.5 us
* while VIN rose 150 mV in 2 us at 2 mA (R22): each firing kicked ng through Rz and VOUT swung
* +-40 mV. Mdy sits on its own clamp Mpd2, a 1/53 copy of Mpd: on Pu's clamp its current kept px
* low after a release, and the pass, 25 times Mpd, stayed on.
XMiy  y   vbp VIN VIN sg13_lv_pmos w=2.4u l=5u
XMdy  y   y   px2 VIN sg13_lv_pmos w=0.15u l=4u
XMpd2 px2 px2 VIN VIN sg13_lv_pmos w=0.75u l=0.13u
XMpu  ng  y   px  VIN sg13_lv_pmos w=1u l=0.5u
* Myc holds y at VIN while cal is high, so Pu cannot fire on a trial code far from balance: in a
* re-arm after a brown-out the search runs with the pass gate left floating at its last level.
XMyc  y   calb VIN VIN sg13_lv_pmos w=0.3u l=0.13u
* Mpd clamps ng one diode below VIN. Without it, or at 10x its width, Pu cut the pass off and the
* loop fell into a limit cycle; at this width the pass keeps ~25x Pu's current (R13).
XMpd  px  px  VIN VIN sg13_lv_pmos w=40u l=0.13u ng=8

* SOFT START
* Msw shorts the limiter in regulation; with ssb low the sink is Mlim's 1 uA
XMsw  ns  ssb VSS VSS sg13_lv_nmos w=2u l=0.13u
XMlim ns  vbn VSS VSS sg13_lv_nmos w=1u l=2u m=10
.ends ea
