* bias: self-biased subthreshold current reference with start-up, EN control and bias-good flag
.subckt bias VIN VSS EN vbp vbn bok

* CORE
* M1 and M2 (K = 8 units) share vbn; R degenerates M2, so I2 = n*UT*ln(K*I2/I1)/R ~ 100 nA at tt.
* gm of every biased device then tracks 1/R_rppd, like the compensation's Rz (R5).
XM1 vbn vbn VSS VSS sg13_lv_nmos w=1u l=2u          ; unit NMOS diode: defines vbn
XM2a y vbn s VSS sg13_lv_nmos w=1u l=2u             ; M2: K = 8 units of M1, drawn separately
XM2b y vbn s VSS sg13_lv_nmos w=1u l=2u
XM2c y vbn s VSS sg13_lv_nmos w=1u l=2u
XM2d y vbn s VSS sg13_lv_nmos w=1u l=2u
XM2e y vbn s VSS sg13_lv_nmos w=1u l=2u
XM2f y vbn s VSS sg13_lv_nmos w=1u l=2u
XM2g y vbn s VSS sg13_lv_nmos w=1u l=2u
XM2h y vbn s VSS sg13_lv_nmos w=1u l=2u
XR1 s r1 VSS rppd w=0.5u l=27.32u b=11               ; R = 4 identical rppd units, ~0.68 Mohm:
XR2 r1 r2 VSS rppd w=0.5u l=27.32u b=11              ; sets I2 = n*UT*ln(K')/R ~ 100 nA at tt
XR3 r2 r3 VSS rppd w=0.5u l=27.32u b=11
XR4 r3 rf VSS rppd w=0.5u l=27.32u b=11
XMcut rf EN VSS VSS sg13_lv_nmos w=1u l=0.13u        ; opens R's foot when EN is low (~2 kohm on, 0.3 % of R)
XM3 vbp vbp VIN VIN sg13_lv_pmos w=2u l=2u           ; unit PMOS diode: defines vbp (carries I2)
XRd1 vbp rd VSS rppd w=0.5u l=27.32u b=11            ; Rd = R/2: detector's boost I2*Rd ~ 34 mV
XRd2 rd y VSS rppd w=0.5u l=27.32u b=11
XM4 vbn vbp VIN VIN sg13_lv_pmos w=1.55u l=2u        ; feeds M1 with 0.78*I2 (DIBL correction above)

* BIAS-GOOD DETECTOR
* Mpd sees vbp less I2*Rd, an exponential boost over the plain copy Mnd: det rises once I2 passes
* (n*UT/Rd)*ln(ratio) ~ 0.55 of its nominal value. At zero current the NMOS side wins, so det fails low.
XMpd det y VIN VIN sg13_lv_pmos w=0.9u l=4u          ; 0.11 x M3, boosted: trips at ~0.55*I2nom
XMnd det vbn VSS VSS sg13_lv_nmos w=0.5u l=4u        ; ~0.19 x Ib at det high: the detector's current
XMv1p detb det VIN VIN sg13_lv_pmos w=0.3u l=1u      ; inv1, starved: its pull-down current is a
XMv1n detb det nf VSS sg13_lv_nmos w=0.3u l=1u       ;   vbn copy (Mf), so det may sit mid-rail
XMf nf vbn VSS VSS sg13_lv_nmos w=0.5u l=4u          ;   without a through current above ~20 nA
XMv2p bok detb VIN VIN sg13_lv_pmos w=0.6u l=0.13u   ; inv2: bok output, drives a standard-cell input
XMv2n bok detb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* START-UP INJECTOR
* On while det is low; its current flows through Rd, so it stops once the core passes the trip.
XMi1 vbp detb ni1 VSS sg13_lv_nmos w=0.15u l=4u      ; Mi, two stacked: ~1.4 uA peak injection (a
XMi2 ni1 detb ni2 VSS sg13_lv_nmos w=0.15u l=4u      ;   stronger one only adds overshoot); the stack
*                                                    ;   keeps its off-leakage into vbp small at ff_hot
XMen ni2 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u      ; no injection while EN is low

* EN LOGIC AND OFF SWITCHES
XMep enb EN VIN VIN sg13_lv_pmos w=0.3u l=1u         ; enb = not EN (EN arrives through 1 kohm); long
XMen2 enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ;   PMOS: EN may sit 0.15 V below VIN
XMeq enbuf enb VIN VIN sg13_lv_pmos w=0.3u l=0.13u   ; enbuf = EN restored to the VIN rail
XMen3 enbuf enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* vbp -> VIN: 3 pF in well under 0.1 us. Its gate is enbuf, not the EN pin: with EN high at 1.15 V
* and VIN at 1.30 V (the enable bench's VIN step) a gate on the pin had Vsg = 0.15 V, and at ff_hot
* this 1/0.13 um switch then pulled vbp up and halved the bias current (doc/design-notes.md)
XSp vbp enbuf VIN VIN sg13_lv_pmos w=1u l=0.13u
XSn1 vbn enb sn VSS sg13_lv_nmos w=0.5u l=0.13u      ; vbn -> VSS; stacked pair: off-leakage from
XSn2 sn enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ;   vbn stays small against I1 at ff_hot
XSd1 det enb sd VSS sg13_lv_nmos w=0.5u l=0.13u      ; det -> VSS: re-arms the start-up and forces
XSd2 sd enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ;   bok low while EN is low
.ends bias
