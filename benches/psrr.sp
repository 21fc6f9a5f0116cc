psrr: supply rejection of soktrimldo at 1 kHz with a 2 mA load
* AC of 1 V on the supply; VOUT/VIN taken at the IP's VIN pin (after the 0.1 ohm source).
* Figure (benches/measure.py psrr): psrr_db.
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en inn inn ldo_run
Iload vout 0 2m
.include $ROOT/benches/ldo_run.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 10meg
wrdata psrr.dat v(vin) v(vout)
.endc
.end
