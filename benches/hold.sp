hold: soktrimldo, whole circuit: the code found at one temperature held at the other (review R12)
* Every analog block on transistors; the logic through d_cosim (build/sar_cosim.so, `make cosim`).
* One sample per run; its mismatch stays the same across the three transients (alterparam/reset).
* `option temp` comes after `reset`, which would restore the netlist's temperature.
* Control-language comparisons are written gt/lt: '<' and '>' there are redirections. The code is
* read from the last sample at or before 95 us (t_read) without meas, whose lines would print.
*   tran 1, 0 C:  EN rises at t_en, the search runs; the code is read at t_read (code_cold).
*   tran 2, 85 C: the same start-up (its code is read at t_read: code_hot); at t_frc the force
*                 inputs of the logic's bench wrapper (rtl/sar_cosim.sv) apply code_cold to the
*                 trim; then four conditions, VOUT averaged in each window:
*                   VIN 1.15 V no load, VIN 1.15 V 2 mA, VIN 1.30 V 2 mA, VIN 1.30 V no load.
*   tran 3, 0 C:  the same with code_hot applied.
* The instants come from this stimulus (hold_times.txt), never from a crossing (R9).
* Figures (benches/measure.py hold): err_mv for each window of tran 2 and tran 3, code_cold,
* code_hot, the applied codes read back from the force pins, and code_cold_again (tran 3's own
* search, which must find code_cold again: the same die at the same temperature).
.param frc=0 fc5=0 fc4=0 fc3=0 fc2=0 fc1=0 fc0=0
Vsup vsup 0 pwl(0 {vdd} 102u {vdd} 104u 1.15 131u 1.15 133u 1.30 165u 1.30)
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 pwl(0 0 5u 0 5.1u {vdd})
Ren ven en 1k
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk vck clk 1k
Iload vout 0 pwl(0 0 116u 0 117u 2m 146u 2m 147u 0)
* force inputs: kit-cell inputs on VIN; high from t_frc in trans 2 and 3 (frc is 0 in tran 1)
Vfen fen 0 pwl(0 0 100u 0 100.1u {frc*vdd})
Vf5 f5 0 {fc5*vdd}
Vf4 f4 0 {fc4*vdd}
Vf3 f3 0 {fc3*vdd}
Vf2 f2 0 {fc2*vdd}
Vf1 f1 0 {fc1*vdd}
Vf0 f0 0 {fc0*vdd}
Xdut vin 0 vout vref clk en 0 rdy fen f5 f4 f3 f2 f1 f0 hold_top
* the product top (ip/soktrimldo.spice) with the logic's force inputs brought out: bench only
.subckt hold_top VIN VSS VOUT VREF CLK EN BYP RDY fen f5 f4 f3 f2 f1 f0
Xana VIN VSS VOUT VREF EN inn inn cal calb ssb lat_en lat_clk
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok dec decb ldo
Xlog VIN VSS CLK EN BYP bok vok dec fen f5 f4 f3 f2 f1 f0
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb ss ssb lat_en lat_clk RDY
+ c5 c4 c3 c2 c1 c0 sar_logic
.ends hold_top
.include $ROOT/ip/sar_logic.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.control
set wr_singlescale
set wr_vecnames
echo "t_en 5e-6" > hold_times.txt
echo "t_read 95e-6" >> hold_times.txt
echo "t_frc 100e-6" >> hold_times.txt
echo "lo0_0 110e-6" >> hold_times.txt
echo "lo0_1 115e-6" >> hold_times.txt
echo "lo2_0 125e-6" >> hold_times.txt
echo "lo2_1 130e-6" >> hold_times.txt
echo "hi2_0 140e-6" >> hold_times.txt
echo "hi2_1 145e-6" >> hold_times.txt
echo "hi0_0 160e-6" >> hold_times.txt
echo "hi0_1 165e-6" >> hold_times.txt
save v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
* ---- tran 1: calibrate at 0 C
reset
option temp=0
tran 20n 100u
wrdata hold_1.dat v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
let i95 = mean(time le 95u)*length(time) - 1
let hv = 0.5*v(vin)[i95]
let k5 = v(xdut.c5)[i95] gt hv
let k4 = v(xdut.c4)[i95] gt hv
let k3 = v(xdut.c3)[i95] gt hv
let k2 = v(xdut.c2)[i95] gt hv
let k1 = v(xdut.c1)[i95] gt hv
let k0 = v(xdut.c0)[i95] gt hv
* ---- tran 2: calibrate at 85 C, then hold the 0 C code
alterparam frc=1
alterparam fc5=$&k5
alterparam fc4=$&k4
alterparam fc3=$&k3
alterparam fc2=$&k2
alterparam fc1=$&k1
alterparam fc0=$&k0
reset
option temp=85
tran 20n 165u
wrdata hold_2.dat v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
let i95 = mean(time le 95u)*length(time) - 1
let hv = 0.5*v(vin)[i95]
let k5 = v(xdut.c5)[i95] gt hv
let k4 = v(xdut.c4)[i95] gt hv
let k3 = v(xdut.c3)[i95] gt hv
let k2 = v(xdut.c2)[i95] gt hv
let k1 = v(xdut.c1)[i95] gt hv
let k0 = v(xdut.c0)[i95] gt hv
* ---- tran 3: calibrate at 0 C again, then hold the 85 C code
alterparam fc5=$&k5
alterparam fc4=$&k4
alterparam fc3=$&k3
alterparam fc2=$&k2
alterparam fc1=$&k1
alterparam fc0=$&k0
reset
option temp=0
tran 20n 165u
wrdata hold_3.dat v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
