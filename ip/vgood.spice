* vgood: VIN-good comparator and brown-out detector, powered while en is high
.subckt vgood VIN VSS VREF en vbn vok

* EN RESTORED TO THE VIN RAIL
XMep  enb  en  VIN VIN sg13_lv_pmos w=0.3u l=1u      ; long PMOS: en may sit 0.15 V below VIN
XMen2 enb  en  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMeq  enbuf enb VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XMen3 enbuf enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* DIVIDER
* Rising trip VREF*(Rt + Rb1)/Rb1 = 0.5*22/10 = 1.100 V, a ratio of like units at every corner;
* falling trip VREF*(Rt + Rb1 + Rb2)/(Rb1 + Rb2) ~ 1.088 V. Units of ~1.1 Mohm: ~50 nA at 1.2 V.
* The falling trip sits only ~15 mV under the rising one: a dip that stops at 1.06 V then still
* overdrives the comparator by ~25 mV at VIN, which its ~35 nA tail needs to flag within 5 us.
XRt1  VIN  t1  VSS rhigh w=0.5u l=37u b=9            ; Rt = 12 units
XRt2  t1   t2  VSS rhigh w=0.5u l=37u b=9
XRt3  t2   t3  VSS rhigh w=0.5u l=37u b=9
XRt4  t3   t4  VSS rhigh w=0.5u l=37u b=9
XRt5  t4   t5  VSS rhigh w=0.5u l=37u b=9
XRt6  t5   t6  VSS rhigh w=0.5u l=37u b=9
XRt7  t6   t7  VSS rhigh w=0.5u l=37u b=9
XRt8  t7   t8  VSS rhigh w=0.5u l=37u b=9
XRt9  t8   t9  VSS rhigh w=0.5u l=37u b=9
XRt10 t9   t10 VSS rhigh w=0.5u l=37u b=9
XRt11 t10  t11 VSS rhigh w=0.5u l=37u b=9
XRt12 t11  tap VSS rhigh w=0.5u l=37u b=9
XRb1  tap  b1  VSS rhigh w=0.5u l=37u b=9            ; Rb1 = 10 units: Rt/Rb1 = 1.2
XRb2  b1   b2  VSS rhigh w=0.5u l=37u b=9
XRb3  b2   b3  VSS rhigh w=0.5u l=37u b=9
XRb4  b3   b4  VSS rhigh w=0.5u l=37u b=9
XRb5  b4   b5  VSS rhigh w=0.5u l=37u b=9
XRb6  b5   b6  VSS rhigh w=0.5u l=37u b=9
XRb7  b6   b7  VSS rhigh w=0.5u l=37u b=9
XRb8  b7   b8  VSS rhigh w=0.5u l=37u b=9
XRb9  b8   b9  VSS rhigh w=0.5u l=37u b=9
XRb10 b9   nh  VSS rhigh w=0.5u l=37u b=9
XRh   nh   nb  VSS rhigh w=0.5u l=37u b=1            ; Rb2 ~ 0.2 unit: ~12 mV of hysteresis at VIN (about 19 measured)
XMh   nh   o2  nb  VSS sg13_lv_nmos w=0.3u l=0.13u   ; shorts Rb2 while VIN is not good
XMen  nb   en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; divider off while en is low

* SPEED-UP CAPACITORS
* Ct/Cb near (Rb1 + Rb2)/Rt, so the tap follows a VIN ramp without the divider's ~5 us of RC lag.
* Cb is drawn ~0.2 pF under that ratio to offset the resistors' own capacitance at the tap (more in
* the extraction); the tap then leads a falling ramp slightly, which shortens the detection.
* Cb returns to nb, not VSS: with en low the divider floats at VIN, and en rising then sets the
* tap at once instead of decaying from VIN.
XCt   tap  VIN cap_cmim w=25u l=25u                  ; ~0.94 pF
XCb   tap  nb  cap_cmim w=23u l=23u                  ; ~0.80 pF

* FIRST STAGE
XMa   d1   tap cs  VSS sg13_lv_nmos w=4u l=2u        ; 8 um2 each: sigma(offset) ~2 mV
XMb   o1   VREF cs VSS sg13_lv_nmos w=4u l=2u
XMla  d1   d1  VIN VIN sg13_lv_pmos w=2u l=2u        ; mirror load, unit size
XMlb  o1   d1  VIN VIN sg13_lv_pmos w=2u l=2u
XMt   cs   vbn te  VSS sg13_lv_nmos w=0.75u l=8u     ; tail ~35 nA at tt: sets the detection time
XMte  te   en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; tail off while en is low

* SECOND STAGE
* The sink is a vbn copy of ~30 nA against a bias-free pull-up Md of ~9 nA (six PMOS in series,
* gates on enb, strong inversion: 7.9 to 9.5 nA over the corners). While the bias is off or
* restarting, Md holds o2 high and vok low; once the sink is back, vok follows the comparator.
* Md's gates are on enb, not VSS: with VSS, ngspice stopped at en falling (timestep too small).
XMs   o2   o1  VIN VIN sg13_lv_pmos w=1u l=1u        ; o1 high (VIN good) turns it off
XMcs  o2   vbn ce  VSS sg13_lv_nmos w=0.5u l=6u
XMce  ce   en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; sink off while en is low
XMd1  u1   enb VIN VIN sg13_lv_pmos w=0.15u l=95u
XMd2  u2   enb u1  VIN sg13_lv_pmos w=0.15u l=95u
XMd3  u3   enb u2  VIN sg13_lv_pmos w=0.15u l=95u
XMd4  u4   enb u3  VIN sg13_lv_pmos w=0.15u l=95u
XMd5  u5   enb u4  VIN sg13_lv_pmos w=0.15u l=95u
XMd6  o2   enb u5  VIN sg13_lv_pmos w=0.15u l=95u
XMpu  o2   enbuf VIN VIN sg13_lv_pmos w=0.3u l=0.13u ; en low: o2 high, vok low

* OUTPUT
XMop  vok  o2  VIN VIN sg13_lv_pmos w=0.3u l=1u      ; long devices: little through current
XMon  vok  o2  VSS VSS sg13_lv_nmos w=0.15u l=1u     ;   while o2 crosses mid-rail

.ends vgood
