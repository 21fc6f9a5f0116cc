iq: soktrimldo's quiescent current by block, in RUN at mid-scale with no load
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en ldo_blocks

* The analog top in RUN (cal low, soft start off, latch off, code 100000), each block on its own
* 0 V source from VIN. The divider's current runs from VOUT, so it is part of the pass's. A bench
* copy of ip/ldo.spice's wiring: a change there must be made here too.
.subckt ldo_blocks VIN VSS VOUT VREF EN
Vbias  VIN vin_bias  0
Vvg    VIN vin_vg    0
Vcore  VIN vin_core  0
Vsw    VIN vin_sw    0
Vlat   VIN vin_lat   0
Vpass  VIN vin_pass  0
Vpor   VIN vin_por   0
Xbias  vin_bias VSS EN vbp vbn bok bias
Xvg    vin_vg   VSS VREF EN vbn vok vgood
Xpor   vin_por  VSS pok por
Xcore  vin_core VSS VOUT VREF inn fb ng n1 n1d nd vbp vbn VIN VSS VIN
+ VIN VSS VSS VSS VSS VSS VSS VIN VIN VIN VIN VIN core
Xsw    vin_sw   VSS fb VREF inn VSS VIN VIN ng EN calsw
Xlat   vin_lat  VSS nd VREF VSS VSS dec decb latch
Xpass  vin_pass ng VOUT VSS vbn pass
Xcout  VOUT VSS cout
.ends ldo_blocks

.include $ROOT/ip/core.spice
.option method=gear reltol=1e-4
.control
op
let i_bias = i(v.xdut.vbias) * 1e6
let i_vgood = i(v.xdut.vvg) * 1e6
let i_core = i(v.xdut.vcore) * 1e6
let i_calsw = i(v.xdut.vsw) * 1e6
let i_latch = i(v.xdut.vlat) * 1e6
let i_pass = i(v.xdut.vpass) * 1e6
let i_por = i(v.xdut.vpor) * 1e6
let i_all = -i(vsup) * 1e6
echo "i_bias_ua = $&i_bias"
echo "i_vgood_ua = $&i_vgood"
echo "i_core_ua = $&i_core"
echo "i_calsw_ua = $&i_calsw"
echo "i_latch_ua = $&i_latch"
echo "i_pass_ua = $&i_pass"
echo "i_por_ua = $&i_por"
echo "i_total_ua = $&i_all"
.endc
.end
