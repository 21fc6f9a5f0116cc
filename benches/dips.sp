dips: soktrimldo, whole circuit: VIN dips to 0.8 V for 5 us at the search's first strobe and in RELEASE
* Three transients of the same start (EN rises at 5 us with VIN steady, CLK running): the first
* undisturbed, for the code and the instants of the first strobe and of RELEASE; the second with VIN
* at 0.8 V from 1 us before that strobe; the third with the dip starting 8 us into RELEASE.
.param tdip=1
.param slope=1e5
.param td1={tdip+(vdd-0.8)/slope} td2={td1+5u} td3={td2+(vdd-0.8)/slope}
.csparam vdd_v={vdd}
Vsup vsup 0 pwl(0 0 1u {vdd} {tdip} {vdd} {td1} 0.8 {td2} 0.8 {td3} {vdd} {td3+1u} {vdd})
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 pwl(0 0 5u 0 5.1u {vdd})
Ren ven en 1k
Vclk vck 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk vck clk 1k
Xdut vin 0 vout vref clk en 0 rdy bo soktrimldo
.include $ROOT/ip/sar_logic.spice
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.include $ROOT/ip/soktrimldo.spice
* A 1 Tohm shunt on every node (at most 1.3 pA) keeps the matrix regular where a block that is
* off leaves nodes on leakage alone
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
let vdd = $&vdd_v
echo "vdd $&vdd_v" > dips_times.txt
echo "t_en 5e-6" >> dips_times.txt
echo "slope 1e5" >> dips_times.txt
echo "low 0.8" >> dips_times.txt
save v(vout) v(rdy) v(bo) v(vin) v(xdut.lat_clk) v(xdut.ss) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)

* TRAN 1: UNDISTURBED
tran 20n 100u 0 0.5u
wrdata dips_1.dat v(vout) v(rdy) v(bo) v(vin) v(xdut.lat_clk) v(xdut.ss) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
meas tran t_strobe when v(xdut.lat_clk)=0.6 rise=1
meas tran t_rel when v(xdut.ss)=0.6 rise=1

* Instants of both dips, kept as strings: the vectors of the first transient's plot are gone
* once the next one runs
let s_fall = t_strobe - (vdd - 0.8)/1e5 - 1e-6
let s_up = s_fall + (vdd - 0.8)/1e5 + 5e-6
let s_stop = s_up + (vdd - 0.8)/1e5 + 105e-6
let r_fall = t_rel + 8e-6
let r_up = r_fall + (vdd - 0.8)/1e5 + 5e-6
let r_stop = r_up + (vdd - 0.8)/1e5 + 105e-6
set s_fall = "$&s_fall"
set s_up = "$&s_up"
set s_stop = "$&s_stop"
set r_fall = "$&r_fall"
set r_up = "$&r_up"
set r_stop = "$&r_stop"
echo "strobe_fall $s_fall" >> dips_times.txt
echo "strobe_up $s_up" >> dips_times.txt
echo "strobe_end $s_stop" >> dips_times.txt
echo "release_fall $r_fall" >> dips_times.txt
echo "release_up $r_up" >> dips_times.txt
echo "release_end $r_stop" >> dips_times.txt

* TRAN 2: VIN AT 0.8 V OVER THE FIRST STROBE
alterparam tdip = $s_fall
reset
tran 20n $s_stop 0 0.5u
wrdata dips_2.dat v(vout) v(rdy) v(bo) v(vin) v(xdut.lat_clk) v(xdut.ss) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)

* TRAN 3: THE SAME DIP 8 US INTO RELEASE
alterparam tdip = $r_fall
reset
tran 20n $r_stop 0 0.5u
wrdata dips_3.dat v(vout) v(rdy) v(bo) v(vin) v(xdut.lat_clk) v(xdut.ss) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
.endc
.end
