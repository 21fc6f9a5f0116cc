line: VIN steps of soktrimldo at no load and at 2 mA, trim at mid-scale
Vsup vsup 0 pwl(0 {vdd} 20u {vdd} 22u 1.15 50u 1.15 52u 1.3 80u 1.3 82u 1.15 110u 1.15)
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en inn inn ldo_run
Iload vout 0 0
.include $ROOT/benches/ldo_run.spice
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
echo "step1 20e-6" > line_times.txt
echo "step2 50e-6" >> line_times.txt
echo "step3 80e-6" >> line_times.txt
echo "t_end 110e-6" >> line_times.txt
foreach il 0 2m
  alter iload dc=$il
  tran 20n 110u
  wrdata line_{$il}.dat v(vout) v(vin)
end
.endc
.end
