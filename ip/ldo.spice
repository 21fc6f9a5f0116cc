* ldo: the analog top of soktrimldo, every analog block, with the calibration logic's signals as
* ports (the product top soktrimldo.spice drives them from the logic through kit cells).
* inn_sw is the calibration switch's output and inn the amplifier's input: soktrimldo joins them;
* the loop bench puts its series injection between them (a MOS gate, so the break is exact).
.subckt ldo VIN VSS VOUT VREF EN inn_sw inn cal calb ssb lat_en lat_clk
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok dec decb
Xbias  VIN VSS EN vbp vbn bok bias
Xvg    VIN VSS VREF cal vbn vok vgood
Xcore  VIN VSS VOUT VREF inn fb ng n1 n1d nd vbp vbn ssb cal calb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 core
Xsw    VIN VSS fb VREF inn_sw cal calb ng EN calsw
* the latch sets dec = 1 when its inp is above its inn. A higher code steers more DAC current into
* n1 and less into n1d, so n1 and VOUT rise with the code: dec must be 1 (keep the trial bit)
* while n1 sits below n1d, so inp takes n1d and inn takes n1 (the first cut had them the other way
* and searched to 111111)
Xlat   VIN VSS nd VREF lat_clk lat_en dec decb latch
Xpass  VIN ng VOUT VSS vbn pass
Xcout  VOUT VSS cout
.ends ldo
