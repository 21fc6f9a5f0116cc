trim: VOUT of soktrimldo over the trim codes, and the code at which the calibration balances
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en inn inn cal calb calb vin lat_en 0
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok pok dec decb ldo
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vlen lat_en 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vtb5 tb5 0 {vdd}
Vtb4 tb4 0 {vdd}
Vtb3 tb3 0 {vdd}
Vtb2 tb2 0 {vdd}
Vtb1 tb1 0 {vdd}
Vtb0 tb0 0 {vdd}
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.option method=gear reltol=1e-4
.control
op
let vin0 = v(vsup)
set vh = "$&vin0"

* RUN: VOUT at every second code and at 63. Each operating point takes a few seconds (gmin
* stepping, with the VIN-good divider on in RUN), so the codes in between are not run.
echo "code v(vout) v(nd)" > trim.dat
foreach c 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30 32 34 36 38 40 42 44 46 48 50 52 54 56 58 60 62 63
  let rest = $c
  let b = floor(rest/32)
  let rest = rest - b*32
  let hi = b*$vh
  let lo = $vh - hi
  alter vt5 dc = $&hi
  alter vtb5 dc = $&lo
  let b = floor(rest/16)
  let rest = rest - b*16
  let hi = b*$vh
  let lo = $vh - hi
  alter vt4 dc = $&hi
  alter vtb4 dc = $&lo
  let b = floor(rest/8)
  let rest = rest - b*8
  let hi = b*$vh
  let lo = $vh - hi
  alter vt3 dc = $&hi
  alter vtb3 dc = $&lo
  let b = floor(rest/4)
  let rest = rest - b*4
  let hi = b*$vh
  let lo = $vh - hi
  alter vt2 dc = $&hi
  alter vtb2 dc = $&lo
  let b = floor(rest/2)
  let rest = rest - b*2
  let hi = b*$vh
  let lo = $vh - hi
  alter vt1 dc = $&hi
  alter vtb1 dc = $&lo
  let b = floor(rest/1)
  let rest = rest - b*1
  let hi = b*$vh
  let lo = $vh - hi
  alter vt0 dc = $&hi
  alter vtb0 dc = $&lo
  op
  let dnd = v(xdut.nd) - v(vref)
  echo "$c $&v(vout) $&dnd" >> trim.dat
end

* CALIBRATION: the search itself on operating points, which keeps a trial bit while nd is above VREF
alter vcal dc = $vh
alter vcalb dc = 0
alter vlen dc = $vh
set code = 0
foreach w 32 16 8 4 2 1
  let trial = $code + $w
  set trial = "$&trial"
  let rest = $trial
  let b = floor(rest/32)
  let rest = rest - b*32
  let hi = b*$vh
  let lo = $vh - hi
  alter vt5 dc = $&hi
  alter vtb5 dc = $&lo
  let b = floor(rest/16)
  let rest = rest - b*16
  let hi = b*$vh
  let lo = $vh - hi
  alter vt4 dc = $&hi
  alter vtb4 dc = $&lo
  let b = floor(rest/8)
  let rest = rest - b*8
  let hi = b*$vh
  let lo = $vh - hi
  alter vt3 dc = $&hi
  alter vtb3 dc = $&lo
  let b = floor(rest/4)
  let rest = rest - b*4
  let hi = b*$vh
  let lo = $vh - hi
  alter vt2 dc = $&hi
  alter vtb2 dc = $&lo
  let b = floor(rest/2)
  let rest = rest - b*2
  let hi = b*$vh
  let lo = $vh - hi
  alter vt1 dc = $&hi
  alter vtb1 dc = $&lo
  let b = floor(rest/1)
  let rest = rest - b*1
  let hi = b*$vh
  let lo = $vh - hi
  alter vt0 dc = $&hi
  alter vtb0 dc = $&lo
  op
  let dnd = v(xdut.nd) - v(vref)
  if dnd gt 0
    set code = "$trial"
  end
end
echo "cal_code $code" > trim_cal.txt
.endc
.end
