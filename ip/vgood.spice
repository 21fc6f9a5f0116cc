* vgood: VIN-good comparator, powered only while en is high (the logic's cal)
.subckt vgood VIN VSS VREF en vbn vok

* DIVIDER
* Rising trip VREF*(Rt + Rb1)/Rb1 = 0.5*22/10 = 1.100 V, a ratio of like units at every corner;
* falling trip VREF*(Rt + Rb1 + Rb2)/(Rb1 + Rb2) ~ 1.077 V. Units of ~0.44 Mohm at tt.
XRt1  VIN  t1  VSS rhigh w=0.5u l=13u b=9            ; Rt = 12 units
XRt2  t1   t2  VSS rhigh w=0.5u l=13u b=9
XRt3  t2   t3  VSS rhigh w=0.5u l=13u b=9
XRt4  t3   t4  VSS rhigh w=0.5u l=13u b=9
XRt5  t4   t5  VSS rhigh w=0.5u l=13u b=9
XRt6  t5   t6  VSS rhigh w=0.5u l=13u b=9
XRt7  t6   t7  VSS rhigh w=0.5u l=13u b=9
XRt8  t7   t8  VSS rhigh w=0.5u l=13u b=9
XRt9  t8   t9  VSS rhigh w=0.5u l=13u b=9
XRt10 t9   t10 VSS rhigh w=0.5u l=13u b=9
XRt11 t10  t11 VSS rhigh w=0.5u l=13u b=9
XRt12 t11  tap VSS rhigh w=0.5u l=13u b=9
XRb1  tap  b1  VSS rhigh w=0.5u l=13u b=9            ; Rb1 = 10 units: Rt/Rb1 = 1.2
XRb2  b1   b2  VSS rhigh w=0.5u l=13u b=9
XRb3  b2   b3  VSS rhigh w=0.5u l=13u b=9
XRb4  b3   b4  VSS rhigh w=0.5u l=13u b=9
XRb5  b4   b5  VSS rhigh w=0.5u l=13u b=9
XRb6  b5   b6  VSS rhigh w=0.5u l=13u b=9
XRb7  b6   b7  VSS rhigh w=0.5u l=13u b=9
XRb8  b7   b8  VSS rhigh w=0.5u l=13u b=9
XRb9  b8   b9  VSS rhigh w=0.5u l=13u b=9
XRb10 b9   nh  VSS rhigh w=0.5u l=13u b=9
XRh   nh   nb  VSS rhigh w=0.5u l=13u b=3            ; Rb2 ~ 0.4 unit: ~23 mV of hysteresis at VIN
XMh   nh   o2  nb  VSS sg13_lv_nmos w=0.3u l=0.13u   ; shorts Rb2 while VIN is not good
XMen  nb   en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; divider off while en is low

* FIRST STAGE
XMa   d1   tap cs  VSS sg13_lv_nmos w=4u l=2u        ; 8 um2 each: sigma(offset) ~2 mV
XMb   o1   VREF cs VSS sg13_lv_nmos w=4u l=2u
XMla  d1   d1  VIN VIN sg13_lv_pmos w=2u l=2u        ; mirror load, unit size
XMlb  o1   d1  VIN VIN sg13_lv_pmos w=2u l=2u
XMt   cs   vbn te  VSS sg13_lv_nmos w=1u l=6u        ; tail ~30 nA (about Ib/3)
XMte  te   en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; tail off while en is low

* SECOND STAGE AND OUTPUT
XMs   o2   o1  VIN VIN sg13_lv_pmos w=1u l=1u        ; o1 high (VIN good) turns it off
XMcs  o2   vbn ce  VSS sg13_lv_nmos w=0.5u l=6u      ; sink ~15 nA: o2 low when VIN is good
XMce  ce   en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; sink off while en is low
XMpu  o2   en  VIN VIN sg13_lv_pmos w=0.3u l=0.13u   ; en low: o2 high, vok low
XMop  vok  o2  VIN VIN sg13_lv_pmos w=0.3u l=1u      ; output inverter, long devices: little through
XMon  vok  o2  VSS VSS sg13_lv_nmos w=0.15u l=1u     ;   current while o2 crosses mid-rail

.ends vgood
