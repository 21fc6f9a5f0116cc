brownout: soktrimldo, whole circuit: VIN steps inside the range, then dips to 1.06, 0.5 and 0 V with CLK running
.param gload=0
.param slope=1e5
.param ta=155u tb=275u tc=395u
.param ta1={ta+(vdd-1.06)/slope} ta2={ta1+10u} ta3={ta2+(vdd-1.06)/slope}
.param tb1={tb+(vdd-0.5)/slope} tb2={tb1+2u} tb3={tb2+(vdd-0.5)/slope}
.param tc1={tc+vdd/slope} tc2={tc1+2u} tc3={tc2+vdd/slope}
.csparam vdd_v={vdd}
.csparam ta_s={ta}
.csparam ta2_s={ta2}
.csparam tb_s={tb}
.csparam tb2_s={tb2}
.csparam tc_s={tc}
.csparam tc2_s={tc2}

* VIN: up in 1 us with EN low; the in-range steps of 150 mV (2 us and 0.2 us edges); then the three
* dips at 0.1 V/us. Both 1.15 V corners of a step are reached from vdd, which may be either.
Vsup vsup 0 pwl(0 0 1u {vdd} 90u {vdd} 92u 1.15 100u 1.15 102u 1.30 110u 1.30 112u 1.15
+ 120u 1.15 120.2u 1.30 130u 1.30 130.2u 1.15 140u 1.15 142u {vdd}
+ {ta} {vdd} {ta1} 1.06 {ta2} 1.06 {ta3} {vdd}
+ {tb} {vdd} {tb1} 0.5 {tb2} 0.5 {tb3} {vdd}
+ {tc} {vdd} {tc1} 0 {tc2} 0 {tc3} {vdd} 520u {vdd})
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 pwl(0 0 5u 0 5.1u {vdd})
Ren ven en 1k
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk vck clk 1k
* The load is a conductance, 2 mS for 2 mA at 1.000 V: a current sink would drive the collapsed
* VOUT of the full calibration after the 0 V dip below VSS, where junctions feed fb and the search
* (code 15 in place of 32 at tt), while a retention supply's own load current falls with VOUT
Gload vout 0 vout 0 {gload}

* The scrambled start (bench only): high while VIN climbs from 0.6 to 0.9 V after the 0 V dip,
* below the power-on reset's trip plus its release delay. The logic reads it once its input cell
* swings past the bridge's 0.75 V threshold.
Vscr scrs 0 pwl(0 0 {tc2+6u} 0 {tc2+6.1u} {vdd} {tc2+9u} {vdd} {tc2+9.1u} 0)
Rscr scrs scr 1k

Xdut vin 0 vout vref clk en 0 rdy bo scr 0 0 0 0 0 0 0 bench_top
.include $ROOT/benches/bench_top.spice
.include $ROOT/ip/sar_logic.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
* A 1 Tohm shunt on every node (at most 1.3 pA) keeps the matrix regular where a block that is
* off leaves nodes on leakage alone
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* Instants from the stimulus: the steps' window, and for each dip its start, the end of its
* bottom and the end of its window
echo "vdd $&vdd_v" > brownout_times.txt
echo "t_en 5e-6" >> brownout_times.txt
echo "steps0 88e-6" >> brownout_times.txt
echo "steps1 150e-6" >> brownout_times.txt
echo "a_fall $&ta_s" >> brownout_times.txt
echo "a_low 1.06" >> brownout_times.txt
echo "a_up $&ta2_s" >> brownout_times.txt
echo "a_end $&tb_s" >> brownout_times.txt
echo "b_fall $&tb_s" >> brownout_times.txt
echo "b_low 0.5" >> brownout_times.txt
echo "b_up $&tb2_s" >> brownout_times.txt
echo "b_end $&tc_s" >> brownout_times.txt
echo "c_fall $&tc_s" >> brownout_times.txt
echo "c_low 0" >> brownout_times.txt
echo "c_up $&tc2_s" >> brownout_times.txt
echo "c_end 520e-6" >> brownout_times.txt
echo "slope 1e5" >> brownout_times.txt
save v(vout) v(rdy) v(bo) v(vin) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
tran 20n 520u 0 0.5u
wrdata brownout.dat v(vout) v(rdy) v(bo) v(vin) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
