enable: soktrimldo, whole circuit: EN rises with VIN steady; calibration, regulation, trimmed and untrimmed VOUT
.param vother = {vdd < 1.225 ? 1.30 : 1.15}
* VIN rises from 0 in the first microsecond, with EN low: the whole circuit's operating point with
* VIN up failed at 0 C (gmin and source stepping)
Vsup vsup 0 pwl(0 0 1u {vdd} 136u {vdd} 138u {vother} 187u {vother})
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 pwl(0 0 5u 0 5.1u {vdd})
Ren ven en 1k
* The clock stops after 80 cycles, once RDY is high (about 58 cycles after EN at every corner)
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u 80)
Rclk vck clk 1k
Vbyp vby 0 pwl(0 0 107u 0 107.1u {vdd} 120u {vdd} 120.1u 0)
Rbyp vby byp 1k
* The last window opens 27 us after the 2 mA release: at no load the pass is cut only slowly
* (design notes, R13), and at ss_cold VOUT was still 10.7 mV high 17 us after it
Iload vout 0 pwl(0 0 121u 0 122u 2m 154u 2m 155u 0)
Xdut vin 0 vout vref clk en byp rdy bo soktrimldo
.include $ROOT/ip/sar_logic.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.include $ROOT/ip/soktrimldo.spice
* A 1 Tohm shunt on every node (at most 1.3 pA) keeps the matrix regular where a block that is
* off leaves nodes on leakage alone (the VIN-good divider, off in RUN when this was found):
* without it, runs stopped with "timestep too small" there, and the others took about twice as long
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
echo "t_en 5e-6" > enable_times.txt
echo "run0 100e-6" >> enable_times.txt
echo "run1 105e-6" >> enable_times.txt
echo "byp0 115e-6" >> enable_times.txt
echo "byp1 120e-6" >> enable_times.txt
echo "load0 130e-6" >> enable_times.txt
echo "load1 135e-6" >> enable_times.txt
echo "vstep0 148e-6" >> enable_times.txt
echo "vstep1 153e-6" >> enable_times.txt
echo "end0 182e-6" >> enable_times.txt
echo "end1 187e-6" >> enable_times.txt
save v(vout) v(rdy) i(vsup) v(vin) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
* the step may grow to 0.5 us between clock edges (figures within 0.07 mV of a 20 ns ceiling)
tran 20n 187u 0 0.5u
let ivin = -i(vsup)
wrdata enable.dat v(vout) v(rdy) v(vin) ivin v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
