enable: soktrimldo, whole circuit: EN rises with VIN steady; calibration, regulation, trimmed and untrimmed VOUT
* Every analog block on transistors; the logic through d_cosim (build/sar_cosim.so, `make cosim`).
* One start-up per run (review R8). Instants come from this stimulus (enable_times.txt), never
* from a crossing (R9):
*   t_en 5 us: EN rises (100 ns edge) with VIN steady at {vdd}
*   110..120 us: RUN, no load: vout_v, err_mv, trimmed_mv, iq_ua (average VIN current), code
*   122 us: BYP high (trim at mid-scale, live), 132..137 us: untrimmed_mv; 137 us: BYP low
*   140 us: load 0 -> 2 mA in 1 us; 155..160 us: err_mv at 2 mA
*   162 us: VIN steps to the other end of 1.15..1.30 V in 2 us; 175..180 us: err_mv at 2 mA
*   182 us: load 2 mA -> 0 in 1 us; 200..205 us: err_mv at no load
* t_us: from t_en until RDY is high and VOUT stays inside 1.000 V +-15 mV (up to 120 us).
* Figures: benches/measure.py enable.
.param vother = {vdd < 1.225 ? 1.30 : 1.15}
Vsup vsup 0 pwl(0 {vdd} 162u {vdd} 164u {vother} 205u {vother})
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 pwl(0 0 5u 0 5.1u {vdd})
Ren ven en 1k
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk vck clk 1k
Vbyp vby 0 pwl(0 0 122u 0 122.1u {vdd} 137u {vdd} 137.1u 0)
Rbyp vby byp 1k
Iload vout 0 pwl(0 0 140u 0 141u 2m 182u 2m 183u 0)
Xdut vin 0 vout vref clk en byp rdy soktrimldo
.include $ROOT/ip/sar_logic.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.include $ROOT/ip/soktrimldo.spice
.control
set wr_singlescale
set wr_vecnames
echo "t_en 5e-6" > enable_times.txt
echo "run0 110e-6" >> enable_times.txt
echo "run1 120e-6" >> enable_times.txt
echo "byp0 132e-6" >> enable_times.txt
echo "byp1 137e-6" >> enable_times.txt
echo "load0 155e-6" >> enable_times.txt
echo "load1 160e-6" >> enable_times.txt
echo "vstep0 175e-6" >> enable_times.txt
echo "vstep1 180e-6" >> enable_times.txt
echo "end0 200e-6" >> enable_times.txt
echo "end1 205e-6" >> enable_times.txt
save v(vout) v(rdy) i(vsup) v(vin) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
tran 20n 205u
let ivin = -i(vsup)
wrdata enable.dat v(vout) v(rdy) v(vin) ivin v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
