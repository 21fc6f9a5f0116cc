step: load transient of soktrimldo: 10 uA -> 2 mA with a 1 us edge, and back (review R1)
* The load steps up at t_up and down at t_dn; those instants come from this stimulus and are
* written to step_times.txt for the measurement. The row takes VIN = 1.15 V.
* Figures (benches/measure.py step): undershoot_mv, overshoot_mv (release edge), recover_us
* (time from t_dn until VOUT is back inside 1.000 V +-15 mV for good).
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en inn inn ldo_run
Iload vout 0 pwl(0 10u 20u 10u 21u 2m 60u 2m 61u 10u 140u 10u)
.include $ROOT/benches/ldo_run.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
echo "t_up 20e-6" > step_times.txt
echo "t_dn 60e-6" >> step_times.txt
echo "t_end 140e-6" >> step_times.txt
tran 20n 140u
wrdata step.dat v(vout)
.endc
.end
