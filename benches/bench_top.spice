* bench_top: the product top (ip/soktrimldo.spice) with the logic's bench-only inputs brought out:
* scr (scrambled start) and the force inputs fen, f5..f0. A change to ip/soktrimldo.spice's
* wiring must be made here too.
.subckt bench_top VIN VSS VOUT VREF CLK EN BYP RDY BO scr fen f5 f4 f3 f2 f1 f0
Xana VIN VSS VOUT VREF EN inn inn cal calb pub ssb lat_en lat_clk
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok pok dec decb ldo
Xlog VIN VSS CLK EN BYP pok bok vok dec scr fen f5 f4 f3 f2 f1 f0
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb pub ss ssb lat_en lat_clk RDY BO
+ c5 c4 c3 c2 c1 c0 sar_logic
.ends bench_top
