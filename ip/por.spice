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
XCd   VSS d   VSS VSS sg13_lv_nmos w=1u l=1u        ; gate capacitor: release 4.4 us at tt as drawn

* FAST FALL
* A fall of VIN at 0.1 V/us outruns the nA sink on g, so a second path acts on d directly: R holds
* the recent VIN on a gate capacitor, and Mx turns on once VIN has fallen about 0.5 V below it,
* which pulls x up and d down. As drawn, pok falls 1.8 us (tt) and 0.1 us (ff_hot) after VIN
* crosses the trip at 0.1 V/us; at ss_cold Mx turns on too late (24 us). Mr and Mx sit in a well on
* R, so R does not discharge into VIN; a step inside 1.15..1.30 V leaves Mx below its threshold.
XMr   R   R   VIN R   sg13_lv_pmos w=0.15u l=0.13u
XCr   VSS R   VSS VSS sg13_lv_nmos w=2u l=2u         ; reservoir, about 30 fF
XMx   x   VIN R   R   sg13_lv_pmos w=0.15u l=1u
XMxl  x   q   VSS VSS sg13_lv_nmos w=0.15u l=40u    ; holds x low: a quarter of the sink
XMdx  d   x   VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* OUTPUT
XI2p  e   d   VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XI2n  e   d   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3p  pok e   VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XI3n  pok e   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends por
