power_up: soktrimldo, whole circuit: VIN ramps up with EN high, then EN-low pulses in RUN and in SEARCH
.param t0=1u tramp=20u
.csparam vdd_v={vdd}
Vsup vsup 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k

* EN with VIN, then low 100..102 us (RUN), 131..131.5 us (SEARCH of the recalibration), 210..220 us (RUN)
Ven ven 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd} 100u {vdd} 100.1u 0 102u 0 102.1u {vdd}
+ 131u {vdd} 131.1u 0 131.5u 0 131.6u {vdd} 210u {vdd} 210.1u 0 220u 0 220.1u {vdd})
Ren ven en 1k
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk vck clk 1k
Xdut vin 0 vout vref clk en 0 rdy bo soktrimldo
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
echo "t0 1e-6" > power_up_times.txt
echo "t_ramp 20e-6" >> power_up_times.txt
echo "vdd $&vdd_v" >> power_up_times.txt
echo "w0 100e-6" >> power_up_times.txt
echo "search1 131e-6" >> power_up_times.txt
echo "en1 131.6e-6" >> power_up_times.txt
echo "w1 205e-6" >> power_up_times.txt
echo "en2 220.1e-6" >> power_up_times.txt
echo "w2 295e-6" >> power_up_times.txt
save v(vout) v(rdy) v(vin) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
* the step may grow to 0.5 us between clock edges (t_us and t_pulse_us unchanged against 20 ns)
tran 20n 295u 0 0.5u
wrdata power_up.dat v(vout) v(rdy) v(vin) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
