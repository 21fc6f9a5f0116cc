* replica: the pass gate's no-load level, the threshold against which the calibration latch reads nd
.subckt replica VIN VSS vbn en out

* PASS REPLICA
* 13 fingers of the pass's 5/0.13 um on 2 bleed units, about the bleed's density in the pass
* (32 units on 200 fingers), so out follows the no-load ng with VIN, process and temperature.
* The diode runs at VSD = Vsg instead of the pass's 0.15-0.3 V, and the divider's 1 uA is left
* out; out sat 5 mV below the no-load ng at ff_hot and 10 and 17 mV above it at tt and ss_cold.
* Only ff_hot is tight, where nd moves 6 to 13 mV a code near the balance (trim bench).
XMr out out VIN VIN sg13_lv_pmos w=5u l=0.13u m=13
XMs out vbn ns  VSS sg13_lv_nmos w=1u l=2u m=2       ; the bleed's unit
* W 2 um: its drop moves out by ~0.1 mV. Off outside SEARCH, where it stacks with Ms and leaks
* ~1.4 nA at ff_hot.
XMe ns  en  VSS VSS sg13_lv_nmos w=2u l=0.13u

* WIRE LOADS
XCw1 out VSS cparasitic c=5f
XCw2 ns  VSS cparasitic c=2f
.ends replica
