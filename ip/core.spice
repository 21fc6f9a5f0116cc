* core: the drawn part of soktrimldo: error amplifier, trim DAC, compensation and divider.
* Wiring only. dac_l/dac_r are the mirror nodes n1d/n1 of the amplifier.
.include "ea.spice"
.include "trimdac.spice"
.include "comp.spice"
.include "divider.spice"
.subckt core VIN VSS VOUT inp inn fb ng n1 n1d nd vbp vbn ssb cal calb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0
Xea  VIN VSS inp inn vbp vbn ssb cal calb n1 n1d nd ng ea
Xdac VIN VSS vbn t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 n1d n1 trimdac
Xcc  VOUT ng VSS comp
Xdiv VOUT fb VSS divider
.ends core
