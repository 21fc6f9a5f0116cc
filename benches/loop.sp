loop: loop gain and phase margin of soktrimldo by series injection at the amplifier input
* The injection sits between the calibration switch's output and the amplifier's input gate, so
* the break is exact (no loading correction). Six loads; the rows take VIN = 1.15 V.
* Figures (benches/measure.py loop): pm_deg, fu_khz_<load>, lg1k_db_<load>.
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en inn_sw inn ldo_run
Vinj inn inn_sw dc 0 ac 1
Iload vout 0 0
.include $ROOT/benches/ldo_run.spice
* A 1 Tohm shunt on every node, as in the whole-circuit decks: without it the operating point at
* ss_cold failed gmin and source stepping and settled 14 mV high at no load, away from the level
* that the transient benches reach. noopiter: each operating point goes straight to gmin stepping,
* where direct iteration failed first with the VIN-good divider on in RUN
.option method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
set wr_singlescale
set wr_vecnames
foreach il 0 10u 100u 500u 1m 2m
  alter iload dc=$il
  ac dec 20 10 100meg
  wrdata loop_{$il}.dat v(inn) v(inn_sw)
end
.endc
.end
