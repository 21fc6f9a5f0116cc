* por: power-on reset on VIN, low below about 0.8 V and for a few us after, with no bias or flop
.subckt por VIN VSS pok

* REFERENCE
* The line's gates sit on q rather than VSS, which takes about a third off its current at 1.2 V
* and still leaves a one-threshold path, so the sink is on well before the detector.
XMq1  qa  q   VIN VIN sg13_lv_pmos w=0.15u l=100u
XMq2  qb  q   qa  VIN sg13_lv_pmos w=0.15u l=100u
XMq3  q   q   qb  VIN sg13_lv_pmos w=0.15u l=100u
XMns  q   q   VSS VSS sg13_lv_nmos w=1u l=10u
XMss  g   q   VSS VSS sg13_lv_nmos w=0.15u l=10u    ; sink 0.15 of the line

* DETECTOR
XMd   s   s   VIN VIN sg13_lv_pmos w=0.15u l=40u
XM1   g   VSS s   VIN sg13_lv_pmos w=0.15u l=4u     ; sets the rising trip, 0.79 V at tt
XI1p  gb  g   VIN VIN sg13_lv_pmos w=0.15u l=100u   ; weak: g stays one threshold below VIN
XI1n  gb  g   VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* RELEASE DELAY
XMc   d   s   VIN VIN sg13_lv_pmos w=0.15u l=40u
XMdd  d   gb  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCd   VSS d   VSS VSS sg13_lv_nmos w=1u l=1u        ; gate capacitor, about 2 us at tt

* OUTPUT
XI2p  e   d   VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XI2n  e   d   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3p  pok e   VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XI3n  pok e   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends por
