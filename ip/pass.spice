* pass: PMOS pass device (unit array) with the light-load bleed.
* Sized for 2 mA at ss_cold, VIN 1.15 V, VSD 0.15 V with gm/gds >= 3 (review R3): 1000 um at
* L=0.13 um carries 2 mA at Vsg ~0.57 V there (ng ~0.58 V, so the common source that sinks from ng
* stays saturated), with gm/gds ~10 at VSD 0.15 V. Gate area 130 um^2: Cg ~2.5 pF at 2 mA, about
* 0.25*Cc. 200 fingers of 5 um (a single finger this wide is outside the model's range).
* Off-leakage at ff_hot, 1.3 V with Vsg = 0 is ~1 uA, below the no-load current it must carry.
.subckt pass VIN ng VOUT VSS vbn
XMp VOUT ng VIN VIN sg13_lv_pmos w=5u l=0.13u m=200
* bleed: 32 units of vbn (unit finger w=1u l=2u); at VDS = 1.0 V, against the unit's ~0.2 V, DIBL adds
* ~50 %, so ~4.8 uA at tt and >= 4 uA at ss_cold: with the divider's 1 uA the pass never carries less
* than ~5 uA, which sets the no-load pole gmp0/(2*pi*CL) (review R2)
XMb VOUT vbb VSS VSS sg13_lv_nmos w=1u l=2u m=32
XRb vbn vbb VSS rhigh w=0.5u l=400u b=0
XCk vbb VIN cap_cmim w=18u l=18u
XCw1 ng VSS cparasitic c=30f
.ends pass
