* ea: two-stage error amplifier of soktrimldo.
* Stage 1: PMOS pair (inp = VREF, inn = fb) into an NMOS mirror; n1 is its high-impedance output,
* n1d the mirror diode. Its gain is set by a current ratio, not by ro: Mr injects Ir into n1d and its
* twin Mcg takes its source current from n1, so n1 sees 1/gm(Mcg) = n*UT/Ir and
* A1 = gm1/gm(Mcg) ~ (It/2)/Ir ~ 25 at every corner (Ir and It come from the same PTAT bias; a
* design value: no bench prints A1, and at rest Mcg carries 0.9-1.2 Ir over the corners).
* Stage 2: NMOS common source (gate n1) sinks from the pass gate ng against a constant pull-up Ic.
* Class-AB drive (review R1): the sink is exponential in n1 (subthreshold), and Mcg doubles as a
* current comparator: when n1 falls about 40 mV below rest, Mcg takes more than Iy, node y collapses
* and Pu pulls ng up (to about one clamp-diode drop, Mpd, below VIN at most).
* At rest y sits near VIN and Pu is off, so the small-signal
* gm2 is the common source's alone. ssb low (soft start, RELEASE only) opens Msw: the sink is then
* limited to Mlim's 1 uA.
* Bias: vbp unit PMOS w=2u l=2u = 100 nA at tt; vbn unit NMOS w=1u l=2u = 100 nA at tt.
.subckt ea VIN VSS inp inn vbp vbn ssb n1 n1d ng
* -- stage 1
* tail: 4 units = 0.4 uA; W/L 4 keeps VSD,sat ~0.1 V, below the 0.25 V left at ss_cold, 1.15 V
XMt   s   vbp VIN VIN sg13_lv_pmos w=2u l=2u m=4
* pair: W/L 15, 15 um^2 each (R7: weak inversion at 0.2 uA, so the trim step follows n*UT/gm;
* sigma(Vos) ~2 mV); bulk on its own well at s removes body effect at the low-headroom corner
XMp1  n1d inp s   s   sg13_lv_pmos w=15u l=1u ng=3
XMp2  n1  inn s   s   sg13_lv_pmos w=15u l=1u ng=3
* mirror: 20 um^2 each for matching; W/L 0.2 puts the mirror nodes ~0.16 V up at ff_hot (the
* first cut's W/L 1.6 left them at 90 mV, below 4*UT: Mn2 fell into triode, A1 dropped to ~3 and
* load regulation at ff_hot was 10-13 mV); long L for output resistance well above 1/gm(Mcg)
XMn1  n1d n1d VSS VSS sg13_lv_nmos w=2u l=10u
XMn2  n1  n1d VSS VSS sg13_lv_nmos w=2u l=10u
* gain-setting pair: Ir ~8-10 nA (W/L 0.08 of the 100 nA unit; 10.4 nA in an operating point at tt)
* through Mr into n1d; L = 8 um (not 2) for less DIBL between Mr (VDS ~Vgs) and Mcg (VDS ~0.9 V).
* Mcg, its twin, carries Ir from n1 at balance, so both mirror sides see the same extra current (no offset)
XMir  vb  vbp VIN VIN sg13_lv_pmos w=0.4u l=5u
XMr   vb  vb  n1d VSS sg13_lv_nmos w=1u l=8u
XMcg  y   vb  n1  VSS sg13_lv_nmos w=1u l=8u
* -- stage 2
* Iy = 6*Ir = 48 nA holds y near VIN at rest: Pu trips when Mcg's current passes Iy. At rest Mcg
* takes more than Ir at the fast-hot corner (its VDS ~0.9 V against Mr's ~70 mV: DIBL, and Mr near
* triode), 2.3*Ir there; with the first cut's 3*Ir, y sat 0.19 V below VIN, Pu conducted 20 nA at
* rest and its high-gain path through Mcg joined the loop: no-load phase margin -9 deg at ff_hot
XMiy  y   vbp VIN VIN sg13_lv_pmos w=2.4u l=5u
* Pu: class-AB pull-up, off at rest. Its source sits one diode below VIN (Mpd), so it cannot drive
* ng all the way to VIN: the first cut (8 um / 0.5 um straight from VIN) did, switched the pass
* fully off, and at light load VOUT then fell 60 mV before the sink could bring ng back; that,
* repeated, was a limit cycle (design notes). Its peak current was not simulated on its own.
XMpu  ng  y   px  VIN sg13_lv_pmos w=1u l=0.5u
* Mpd: the clamp diode, wide and short, so its drop is small: 14 mV at Pu's 20 nA in an
* operating point at ff_hot (its drop at the uA peak was not simulated). 40/0.13 um: a smaller
* drop than 10/0.2 um lets the pass turn further off after a 2 mA -> 0
* release (back inside +-15 mV in ~8 us at ff_hot, 1.3 V, against 18 us), with no limit cycle
* left at 10 uA; 80 um gained little and slowed the ss_cold step (copies of the step deck)
XMpd  px  px  VIN VIN sg13_lv_pmos w=40u l=0.13u ng=8
* Ic: constant pull-up ~80 nA (W/L 0.8); the sink balances it, so f_u = beta*A1*gm2/(2*pi*Cc)
* with gm2 = Ic/(n*UT): set for f_u ~100 kHz at tt, which gives >= 36 dB of loop gain at 1 kHz for
* the supply-rejection row (19 nA, the first cut, gave 30 kHz and 30 dB)
XMic  ng  vbp VIN VIN sg13_lv_pmos w=4u l=5u
* common source: sized so that it carries Ic (~80 nA) with n1 where the calibration leaves it,
* about 10 mV above n1d with the pair balanced (architecture: systematic offset <= 0.3 mV).
* The calibration holds ng at VIN and never sees this stage: any mismatch between Mcs's current
* density and the mirror's moves n1 in closed loop, Mcg then draws e^(dV/nUT) times Ir from n1,
* and the pair absorbs the difference as an input offset. W/L 0.04 against the mirror's 0.2
* (not the 0.33 of the current ratio: DIBL at ~1 V of VDS against the diode's 0.26 V), found by
* operating points in closed loop and in calibration at tt, ff_hot and ss_cold: n1 - n1d within
* 6 mV of the calibration's in all three; 0.9/10 um left VOUT 8.9 mV high at tt (enable bench)
XMcs  ng  n1  ns  VSS sg13_lv_nmos w=1u l=25u
* soft-start: Msw shorts the limiter in regulation; with ssb low the sink is Mlim's 10 units (1 uA)
XMsw  ns  ssb VSS VSS sg13_lv_nmos w=2u l=0.13u
XMlim ns  vbn VSS VSS sg13_lv_nmos w=1u l=2u m=10
* -- estimated wire loads
XCw1 n1  VSS cparasitic c=8f
XCw2 n1d VSS cparasitic c=5f
XCw3 s   VSS cparasitic c=4f
XCw4 vb  VSS cparasitic c=2f
XCw5 y   VSS cparasitic c=3f
XCw6 ng  VSS cparasitic c=20f
XCw7 ns  VSS cparasitic c=2f
XCw8 px  VSS cparasitic c=2f
.ends ea
