power_up: soktrimldo, whole circuit: VIN ramps up with EN high, then three EN-low pulses (review R11)
* Every analog block on transistors; the logic through d_cosim (build/sar_cosim.so, `make cosim`).
* The instants come from this stimulus (power_up_times.txt), never from a crossing (R9):
*   t0 1 us: VIN 0 -> {vdd} in t_ramp = 20 us; EN is tied to VIN (it ramps with it)
*   t_us: from t_ref = t0 + t_ramp*1.15/{vdd} (VIN reaches the specification's lowest 1.15 V)
*         until RDY is high and VOUT stays inside 1.000 V +-15 mV, within the window w0
*   EN low for 0.5, 2 and 10 us, each followed by a recalibration in its own 100 us window:
*         t_pulse_us from each EN rise (en1, en2, en3) until RDY high and VOUT inside the band
* No load: VOUT carries the divider and the bleed only.
* Figures: benches/measure.py power_up.
.param t0=1u tramp=20u
.csparam vdd_v={vdd}
Vsup vsup 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd})
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
* EN: with VIN, then low 125.0..125.5 us, 230..232 us, 337..347 us (100 ns edges)
Ven ven 0 pwl(0 0 {t0} 0 {t0+tramp} {vdd} 125u {vdd} 125.1u 0 125.5u 0 125.6u {vdd}
+ 230u {vdd} 230.1u 0 232u 0 232.1u {vdd} 337u {vdd} 337.1u 0 347u 0 347.1u {vdd})
Ren ven en 1k
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk vck clk 1k
Xdut vin 0 vout vref clk en 0 rdy soktrimldo
.include $ROOT/ip/sar_logic.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.include $ROOT/ip/soktrimldo.spice
.control
set wr_singlescale
set wr_vecnames
echo "t0 1e-6" > power_up_times.txt
echo "t_ramp 20e-6" >> power_up_times.txt
echo "vdd $&vdd_v" >> power_up_times.txt
echo "w0 120e-6" >> power_up_times.txt
echo "en1 125.5e-6" >> power_up_times.txt
echo "w1 225e-6" >> power_up_times.txt
echo "en2 232e-6" >> power_up_times.txt
echo "w2 332e-6" >> power_up_times.txt
echo "en3 347e-6" >> power_up_times.txt
echo "w3 447e-6" >> power_up_times.txt
save v(vout) v(rdy) v(vin)
tran 20n 447u
wrdata power_up.dat v(vout) v(rdy) v(vin)
.endc
.end
