* soktrimldo: the IP, wiring only: the analog top (ldo) and the calibration logic (sar_logic)
* The logic's bench-only inputs (scrambled start, force) are tied to VSS here; the code
* read-back c5..c0 is left for benches to probe as xdut.c5 ... xdut.c0.
.subckt soktrimldo VIN VSS VOUT VREF CLK EN BYP RDY BO
Xana VIN VSS VOUT VREF EN inn inn cal calb pub ssb lat_en lat_clk
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok pok dec decb ldo
Xlog VIN VSS CLK EN BYP pok bok vok dec VSS VSS VSS VSS VSS VSS VSS VSS
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb pub ss ssb lat_en lat_clk RDY BO
+ c5 c4 c3 c2 c1 c0 sar_logic
.ends soktrimldo
