* ldo: the analog top of soktrimldo, with the calibration logic's signals as ports
.subckt ldo VIN VSS VOUT VREF EN inn_sw inn cal calb pub ssb lat_en lat_clk
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok pok dec decb
Xbias  VIN VSS EN vbp vbn bok bias
* on whenever EN is high: the brown-out detector in RUN as well as the start's VIN-good
Xvg    VIN VSS VREF EN vbn vok vgood
Xpor   VIN VSS pok por
Xcore  VIN VSS VOUT VREF inn fb ng n1 n1d nd vbp vbn ssb cal calb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 core
* inn_sw and inn are joined in soktrimldo; the loop bench injects between them
Xsw    VIN VSS fb VREF inn_sw cal calb pub ng EN calsw
* A higher code raises n1, so Mcs sinks more and nd falls: dec (inp above inn) keeps the trial
* bit while nd is above VREF, where VOUT would still be low
Xlat   VIN VSS nd VREF lat_clk lat_en dec decb latch
Xpass  VIN ng VOUT VSS vbn pass
Xcout  VOUT VSS cout
.ends ldo
