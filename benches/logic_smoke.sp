* logic_smoke: sar_logic (d_cosim of rtl/sar.sv through kit cells) on a stimulus alone
*
* No analog block: bok, vok and BYP are PWL sources, and dec comes from a comparator written
* as a behavioural source: while lat_clk is high it answers 1 if the trim code under trial is
* at most v(tgt) (the code the search must find), else 0; it is 0 while lat_clk is low, so a
* decision sampled outside the strobe reads as a cleared bit.
*
* Sequence (CLK rises at 0.5 us + k us):
*   5 us     EN rises (t_ref1); bok rises at 8 us, vok at 10 us, vok low 15..16 us (WAIT restarts)
*            -> search for tgt = 45 (101101), RUN
*   75..78   BYP high: trim must read 32 while the code stays 45
*   80..81   EN low (the logic resets asynchronously), tgt = 18 (010010)
*   96.5     the second search starts; EN low 100.2..100.7 us, mid-search (t_ref2 = 100.7 us)
*            -> a full new search for 18, RUN
*   160..163 frc_en high with f = 010101: trim must read 21 while the code stays 18
*
* Every logic output reads 0 until the first rising CLK edge of the run (bench wrapper, see
* rtl/sar_cosim.sv), then the reset state. Needs build/sar_cosim.so (`make cosim`).

* sar_logic is read in here, not listed as a cell of the configuration: signoff replaces
* $ROOT (the d_cosim library's path) in a deck and the files it includes, and copies a listed
* cell's file as it is. signoff adds the kit's standard cells that the netlist uses.
.include "$ROOT/ip/sar_logic.spice"

* ---- supply and pins (ideal sources through the bench's source impedances)
Vsup vsup 0 {vdd}
Rsup vsup VIN 0.1
Vclk clks 0 PULSE(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk clks CLK 1k
Ven ens 0 PWL(0 0 5u 0 5.1u {vdd} 80u {vdd} 80.1u 0 81u 0 81.1u {vdd}
+ 100.2u {vdd} 100.3u 0 100.7u 0 100.8u {vdd})
Ren ens EN 1k
Vbok boks 0 PWL(0 0 8u 0 8.1u {vdd})
Rbok boks bok 1k
Vvok voks 0 PWL(0 0 10u 0 10.1u {vdd} 15u {vdd} 15.1u 0 16u 0 16.1u {vdd})
Rvok voks vok 1k
Vbyp byps 0 PWL(0 0 75u 0 75.1u {vdd} 78u {vdd} 78.1u 0)
Rbyp byps BYP 1k
Vfen fens 0 PWL(0 0 160u 0 160.1u {vdd} 163u {vdd} 163.1u 0)
Rfen fens frc_en 1k
* forced code 010101
Vfh fh 0 {vdd}
Rf5 0  f5 1k
Rf4 fh f4 1k
Rf3 0  f3 1k
Rf2 fh f2 1k
Rf1 0  f1 1k
Rf0 fh f0 1k

* ---- comparator stand-in: dec = [lat_clk high] and [trim <= tgt]
Vtgt tgt 0 PWL(0 45 80u 45 80.1u 18)
Bdec decs 0 V = {vdd} * u(v(lat_clk) - {vdd}/2) * u(v(tgt) + 0.5 - (
+ 32*u(v(t5) - {vdd}/2) + 16*u(v(t4) - {vdd}/2) + 8*u(v(t3) - {vdd}/2)
+ + 4*u(v(t2) - {vdd}/2) + 2*u(v(t1) - {vdd}/2) + u(v(t0) - {vdd}/2)))
Rdec decs dec 1k

* ---- the block
Xlogic VIN 0 CLK EN BYP bok vok dec frc_en f5 f4 f3 f2 f1 f0
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb ss ssb lat_en lat_clk RDY
+ c5 c4 c3 c2 c1 c0 sar_logic

* the trim code and the code register as numbers (for the checks below)
Btv tv 0 V = 32*u(v(t5) - {vdd}/2) + 16*u(v(t4) - {vdd}/2) + 8*u(v(t3) - {vdd}/2)
+ + 4*u(v(t2) - {vdd}/2) + 2*u(v(t1) - {vdd}/2) + u(v(t0) - {vdd}/2)
Btbv tbv 0 V = 32*u({vdd}/2 - v(tb5)) + 16*u({vdd}/2 - v(tb4)) + 8*u({vdd}/2 - v(tb3))
+ + 4*u({vdd}/2 - v(tb2)) + 2*u({vdd}/2 - v(tb1)) + u({vdd}/2 - v(tb0))
Bcv cv 0 V = 32*u(v(c5) - {vdd}/2) + 16*u(v(c4) - {vdd}/2) + 8*u(v(c3) - {vdd}/2)
+ + 4*u(v(c2) - {vdd}/2) + 2*u(v(c1) - {vdd}/2) + u(v(c0) - {vdd}/2)

.tran 10n 165u

.control
set num_threads=1
save v(VIN) v(CLK) v(EN) v(RDY) v(cal) v(ss) v(lat_en) v(lat_clk) v(dec) v(tv) v(tbv) v(cv)
run
let vh = mean(v(VIN))/2
* first calibration: times from EN's rise (t_ref1 = 5 us)
meas tran t_search1  when v(lat_en)=$&vh rise=1
meas tran t_release1 when v(cal)=$&vh fall=1
meas tran t_rdy1     when v(RDY)=$&vh rise=1
meas tran t_rdy2     when v(RDY)=$&vh rise=2
meas tran cal_pre    find v(cal) at=0.3u
meas tran cal_rst    find v(cal) at=3u
meas tran trim_rst   find v(tv) at=3u
meas tran code1      find v(cv) at=74u
meas tran trim1      find v(tv) at=74u
meas tran trimb1     find v(tbv) at=74u
meas tran byp_trim1  find v(tv) at=77u
meas tran byp_code1  find v(cv) at=77u
meas tran rdy_pulse  find v(RDY) at=100.6u
meas tran code_pulse find v(cv) at=100.6u
meas tran code2      find v(cv) at=159u
meas tran trim2      find v(tv) at=159u
meas tran frc_trim1  find v(tv) at=162u
meas tran frc_code1  find v(cv) at=162u
let search_us  = t_search1/1u - 5
let release_us = t_release1/1u - 5
let rdy_us     = t_rdy1/1u - 5
let rdy2_us    = t_rdy2/1u - 100.7
let cal_before = cal_pre gt vh
let cal_reset = cal_rst gt vh
echo "cal_before_clk = $&cal_before"
echo "cal_in_reset = $&cal_reset"
echo "trim_in_reset = $&trim_rst"
echo "search_t_us = $&search_us"
echo "release_t_us = $&release_us"
echo "rdy_t_us = $&rdy_us"
echo "code = $&code1"
echo "trim = $&trim1"
echo "trimb = $&trimb1"
echo "byp_trim = $&byp_trim1"
echo "byp_code = $&byp_code1"
echo "reset_code = $&code_pulse"
echo "rdy2_t_us = $&rdy2_us"
echo "code2 = $&code2"
echo "frc_trim = $&frc_trim1"
echo "frc_code = $&frc_code1"
* every strobe of the run: the code under trial and dec just before lat_clk falls
* (6 of the first search, 1 before the EN-low pulse, 6 of the new search)
let k = 1
while k <= 13
  meas tran ts when v(lat_clk)=$&vh rise=$&k
  meas tran tf when v(lat_clk)=$&vh fall=$&k
  let tsample = tf - 2n
  meas tran trial find v(tv) at=$&tsample
  meas tran dd find v(dec) at=$&tsample
  let ts_us = ts/1u
  let decbit = dd gt vh
  echo "strobe $&k at $&ts_us us: trial $&trial dec $&decbit"
  let k = k + 1
end
.endc

.end
