* pass: PMOS pass device with the light-load bleed
.subckt pass VIN ng VOUT VSS vbn

* 1000 um at L 0.13 um carries 2 mA at Vsg ~0.57 V at ss_cold, 1.15 V, with gm/gds ~10 at VSD
* 0.15 V (R3); Cg ~2.5 pF at 2 mA, a quarter of Cc. 200 fingers of 5 um (one finger this wide
* is outside the model's range). Off-leakage at ff_hot, 1.3 V: ~1 uA, below the no-load current.
* Drawn in 4 rows of 50 with a dummy finger at each row end (gate, source and drain on VIN),
* which LVS drops.
XMp VOUT ng VIN VIN sg13_lv_pmos w=5u l=0.13u m=200

* BLEED
* 32 vbn units: ~4.8 uA at tt, >= 4 uA at ss_cold, so the pass never carries less than ~5 uA
* with the divider (no-load output pole, R2)
XMb VOUT vbb VSS VSS sg13_lv_nmos w=1u l=2u m=32
* Ck and Rb feed VIN steps into the bleed's gate for ~2 us: a 150 mV rise in 2 us then sinks
* some 20 uA more from VOUT, where the pass alone is cut only slowly (R13). Up-step overshoot at
* no load, tt 0 C: 85 mV without them, 47 mV with them (copies of the line deck, before Rdeg).
* Rb is drawn as 16 straight segments of 25 um in series, which LVS merges into this one; their
* 15 extra head pairs add ~5 kohm (0.4 %) to the extracted Rb.
XRb vbn vbb VSS rhigh w=0.5u l=400u b=0
XCk vbb VIN cap_cmim w=18u l=18u
.ends pass
