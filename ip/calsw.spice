* calsw: calibration switches, inn between fb and VREF and the pass gate held at VIN
.subckt calsw VIN VSS fb vref inn cal calb pub ng en

* INN SELECTION
* Transmission gates, both 0.5 V signals. NMOS carries the on-state
* (Vgs 0.65..0.8 V, about 5 kohm with the PMOS beside it); the PMOS half (Vsg ~0.5 V) adds
* the opposite charge at the cal edge so the injection into inn partly cancels.
* L = 0.25 um on the NMOS: in calibration fb may sit at 0 V, and the off fb-switch then
* leaks from inn through the on vref-switch; 0.25 um keeps that below 1 nA at ff_hot.
XNr inn cal  vref VSS sg13_lv_nmos w=0.5u l=0.25u
XPr inn calb vref VIN sg13_lv_pmos w=1u   l=0.13u
XNf inn calb fb   VSS sg13_lv_nmos w=0.5u l=0.25u
XPf inn cal  fb   VIN sg13_lv_pmos w=1u   l=0.13u

* NG PULL-UP, CALIBRATION
* T-switch: two series PMOS on one gate, the middle node pulled to VSS while off, so the device on
* ng sees only junction leakage. On while pub = 0, in a first calibration only: a re-arm after a
* brown-out searches with this switch off, so the pass gate keeps its level and VOUT stays up.
* 20 um / 0.13 um in series with 20 um / 0.5 um: about 600 ohm at ss_cold (hand estimate). In
* calibration the second stage's sink is parted from ng (ea's gate on nd), so this branch holds ng
* against the class-AB pull-up and leakage only; the calsw bench checks its drop against a 50 uA
* sink.
* The device on ng is 0.5 um long: with the loop running at no load ng rests only 0.08-0.12 V
* below VIN at ff_hot, where the first cut's 0.13 um device (Vsg -0.08 V, not <= -0.3 V) leaked
* 13 nA from ng, exponentially in ng: a conductance that took most of the second stage's gain at
* light load (load regulation 5.2 mV there; doc/design-notes.md).
* Four fingers each keep the drain on ng short (its junction and overlap add about 20 fF
* to a pass gate of picofarads).
XPc1 mc pub VIN VIN sg13_lv_pmos w=20u l=0.13u ng=4
XPc2 ng pub mc  VIN sg13_lv_pmos w=20u l=0.5u ng=4
* weak, long: holds mc at VSS against the upper PMOS's leakage (tens of nA at ff_hot)
* and limits the brief ng discharge while pub rises through both thresholds.
XNc  mc pub VSS VSS sg13_lv_nmos w=0.3u l=1u

* NG PULL-UP, EN LOW
* On while en = 0: the same T-switch, its gate the EN pin level restored
* to VIN by two inverters. EN high may sit 0.15 V below VIN (the enable bench's VIN step): on the
* pin itself these 20 um PMOS would see Vsg = 0.15 V. The first inverter's PMOS is long to keep
* its own leakage in that state small (not simulated on its own).
XIp1 enb en  VIN VIN sg13_lv_pmos w=0.3u l=1u
XIn1 enb en  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIp2 enr enb VIN VIN sg13_lv_pmos w=0.6u l=0.13u
XIn2 enr enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPe1 me enr VIN VIN sg13_lv_pmos w=20u l=0.13u ng=4
XPe2 ng enr me  VIN sg13_lv_pmos w=20u l=0.5u ng=4
XNe  me enr VSS VSS sg13_lv_nmos w=0.3u l=1u

.ends calsw
