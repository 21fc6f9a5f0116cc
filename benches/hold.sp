hold: soktrimldo, whole circuit: the code found at one temperature held at the other
.param frc=0 fc5=0 fc4=0 fc3=0 fc2=0 fc1=0 fc0=0
Vsup vsup 0 pwl(0 0 1u {vdd} 75u {vdd} 77u 1.15 122u 1.15 124u 1.30 176u 1.30)
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 pwl(0 0 5u 0 5.1u {vdd})
Ren ven en 1k
* The clock stops after 80 cycles, once the forced code is applied: the held code needs none,
* and RUN with the clock running is judged by power_up
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u 80)
Rclk vck clk 1k
Iload vout 0 pwl(0 0 100u 0 101u 2m 142u 2m 143u 0)
* VIN rises from 0 in the first microsecond, with EN low: the whole circuit's operating point with
* VIN up failed at 0 C (gmin and source stepping) in several runs

* force inputs, high from t_frc in trans 2 and 3
Vfen fen 0 pwl(0 0 74u 0 74.1u {frc*vdd})
Vf5 f5 0 {fc5*vdd}
Vf4 f4 0 {fc4*vdd}
Vf3 f3 0 {fc3*vdd}
Vf2 f2 0 {fc2*vdd}
Vf1 f1 0 {fc1*vdd}
Vf0 f0 0 {fc0*vdd}
Xdut vin 0 vout vref clk en 0 rdy bo 0 fen f5 f4 f3 f2 f1 f0 bench_top
.include $ROOT/benches/bench_top.spice
.include $ROOT/ip/sar_logic.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
* A 1 Tohm shunt on every node (at most 1.3 pA) keeps the matrix regular where a block that is
* off leaves nodes on leakage alone (the VIN-good divider, off in RUN when this was found):
* without it, runs stopped with "timestep too small" there, and the others took about twice as long
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
echo "t_en 5e-6" > hold_times.txt
echo "t_read 72e-6" >> hold_times.txt
echo "t_frc 74e-6" >> hold_times.txt
echo "lo0_c 77e-6" >> hold_times.txt
echo "lo0_0 97e-6" >> hold_times.txt
echo "lo0_1 100e-6" >> hold_times.txt
echo "lo2_c 101e-6" >> hold_times.txt
echo "lo2_0 119e-6" >> hold_times.txt
echo "lo2_1 122e-6" >> hold_times.txt
echo "hi2_c 124e-6" >> hold_times.txt
echo "hi2_0 139e-6" >> hold_times.txt
echo "hi2_1 142e-6" >> hold_times.txt
echo "hi0_c 143e-6" >> hold_times.txt
echo "hi0_0 173e-6" >> hold_times.txt
echo "hi0_1 176e-6" >> hold_times.txt
save v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
* The step may grow to 0.5 us between clock edges: err_mv moved by 0.2 mV at most against a
* 20 ns ceiling in profiling runs of the first cut

* TRAN 1, 0 C: CALIBRATE
reset
option temp=0
tran 20n 72u 0 0.5u
wrdata hold_1.dat v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
let iread = mean(time le 72u)*length(time) - 1
let hv = 0.5*v(vin)[iread]
let k5 = v(xdut.c5)[iread] gt hv
let k4 = v(xdut.c4)[iread] gt hv
let k3 = v(xdut.c3)[iread] gt hv
let k2 = v(xdut.c2)[iread] gt hv
let k1 = v(xdut.c1)[iread] gt hv
let k0 = v(xdut.c0)[iread] gt hv
* TRAN 2, 85 C: CALIBRATE, THEN HOLD THE 0 C CODE
alterparam frc=1
alterparam fc5=$&k5
alterparam fc4=$&k4
alterparam fc3=$&k3
alterparam fc2=$&k2
alterparam fc1=$&k1
alterparam fc0=$&k0
reset
option temp=85
tran 20n 176u 0 0.5u
wrdata hold_2.dat v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
let iread = mean(time le 72u)*length(time) - 1
let hv = 0.5*v(vin)[iread]
let k5 = v(xdut.c5)[iread] gt hv
let k4 = v(xdut.c4)[iread] gt hv
let k3 = v(xdut.c3)[iread] gt hv
let k2 = v(xdut.c2)[iread] gt hv
let k1 = v(xdut.c1)[iread] gt hv
let k0 = v(xdut.c0)[iread] gt hv
* TRAN 3, 0 C: CALIBRATE, THEN HOLD THE 85 C CODE
alterparam fc5=$&k5
alterparam fc4=$&k4
alterparam fc3=$&k3
alterparam fc2=$&k2
alterparam fc1=$&k1
alterparam fc0=$&k0
reset
option temp=0
tran 20n 176u 0 0.5u
wrdata hold_3.dat v(vout) v(rdy) v(vin) v(fen) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
