latch: offset, kickback, decision time and off current of the calibration comparator

* The decision rests on a few fF of sampled charge: with the default chgtol (1e-14 C) it moved by a
* millivolt with the time step, so chgtol is 1e-17 (the result then holds at 0.2, 1 and 5 ns).
* offset_mv comes from a bisection of 14 short runs; wrong counts decisions against the sign of
* dv - offset in four strobes at +-1 mV about it.

.param dv=0 step=0
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1

* SOURCE
* inp stands for nd (the second stage's output in calibration, high impedance) and inn for VREF
* (0.5 V through 10 kohm); both at 0.5 V, a constant dv plus, in the last run only, +-step/2 a side:
* +step for the strobe at 6 us, -step at 9 us, +step at 12 and 15 us
Vp sp 0 pwl(0 {0.5+dv/2+step/2} 7.05u {0.5+dv/2+step/2} 7.06u {0.5+dv/2-step/2}
+ 10.05u {0.5+dv/2-step/2} 10.06u {0.5+dv/2+step/2})
Vn sn 0 pwl(0 {0.5-dv/2-step/2} 7.05u {0.5-dv/2-step/2} 7.06u {0.5-dv/2+step/2}
+ 10.05u {0.5-dv/2+step/2} 10.06u {0.5-dv/2-step/2})
XRp sp n1 0 rhigh w=0.5u l=50u b=26
XCp n1 0 cap_cmim w=6.2u l=6.2u
XRn sn n1d 0 rhigh w=0.5u l=50u b=0
XCn n1d 0 cap_cmim w=6.2u l=6.2u

* en rises at 0.1 us and falls at 18.5 us; strobes at 6, 9, 12, 15 us (1 us high, 3 us
* apart). The first strobe waits 6 us: at en rising the latch's inputs, held at VIN while
* en was low, share their charge with n1, and this n1 takes 0.55 us to settle.
Ven ens 0 pwl(0 0 0.1u 0 0.11u {vdd} 18.5u {vdd} 18.51u 0)
Ren ens en 1k
Vclk clks 0 pulse(0 {vdd} 6u 10n 10n 0.99u 3u 4)
Rclk clks clk 1k

Xdut vin 0 n1 n1d clk en q qb latch

* next stage: one inverter of the kit's inv_1 size on each output
XLqn yq q 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLqp yq q vin vin sg13_lv_pmos w=1.12u l=0.13u
XLbn yb qb 0 0 sg13_lv_nmos w=0.74u l=0.13u
XLbp yb qb vin vin sg13_lv_pmos w=1.12u l=0.13u

.csparam vmid = {vdd/2}
.option method=gear reltol=1e-4 chgtol=1e-17
.control
set num_threads=1
* ngspice's shell reads < > & as redirection: comparisons are written lt, gt, and
set vm = "$&vmid"
* Bisection state lives in shell variables: vectors belong to the plot of the run that
* made them and are gone from view after the next tran.
* ---- bracket: -20 mV must give q = 0, +20 mV q = 1 (first strobe, q read at 7 us)
alterparam dv = -0.02
reset
tran 0.1n 7.1u 0 5n
meas tran qlo find v(q) at=7.0u
let b = qlo lt vmid
set blo = "$&b"
alterparam dv = 0.02
reset
tran 0.1n 7.1u 0 5n
meas tran qhi find v(q) at=7.0u
let b = (qhi gt vmid) and $blo
if b
  * ---- bisection, 14 steps of a 40 mV interval
  set lo = -0.02
  set hi = 0.02
  set k = 0
  while $k < 14
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alterparam dv = $mid
    reset
    tran 0.1n 7.1u 0 5n
    meas tran qm find v(q) at=7.0u
    if qm gt vmid
      set hi = $mid
    else
      set lo = $mid
    end
    let k = $k + 1
    set k = "$&k"
  end
  let off = ($lo + $hi)/2
  set off = "$&off"
  let off_mv = 1000*off
  echo "offset_mv = $&off_mv"

  * ---- one long run about the offset: +1, -1, +1, +1 mV, then en low
  alterparam dv = $off
  alterparam step = 0.002
  reset
  tran 0.1n 20.5u 0 1n
  meas tran t_d trig v(clk) val=$vm rise=1 targ v(q) val=$vm rise=1
  meas tran q1 find v(q) at=7.0u
  meas tran q2 find v(q) at=10.0u
  meas tran q3 find v(q) at=13.0u
  meas tran q4 find v(q) at=16.0u
  let wrong = (q1 lt vmid) + (q2 gt vmid) + (q3 lt vmid) + (q4 lt vmid)
  let tdec = 1e9*t_d
  echo "tdec_ns = $&tdec"
  echo "wrong = $&wrong"
  * kick: fourth strobe (15..16 us), the source steady since 10 us
  meas tran n1_pre find v(n1) at=14.95u
  meas tran n1_max max v(n1) from=14.95u to=17.9u
  meas tran n1_min min v(n1) from=14.95u to=17.9u
  meas tran gp_pre find v(xdut.gp) at=14.95u
  meas tran gp_max max v(xdut.gp) from=14.95u to=17.9u
  meas tran gp_min min v(xdut.gp) from=14.95u to=17.9u
  let ku = n1_max - n1_pre
  let kd = n1_pre - n1_min
  let kick = 1000*((ku gt kd)*ku + (ku le kd)*kd)
  let ku = gp_max - gp_pre
  let kd = gp_pre - gp_min
  let kickh = 1000*((ku gt kd)*ku + (ku le kd)*kd)
  echo "kick_mv = $&kick"
  echo "kick_held_mv = $&kickh"
  let dd = v(n1) - v(n1d)
  meas tran d_pre find dd at=14.95u
  meas tran d_post find dd at=17.95u
  let res = 1e6*(d_post - d_pre)
  echo "res_uv = $&res"
  let ds = v(n1) - v(n1d) - v(sp) + v(sn)
  meas tran d_shift find ds at=14.95u
  let shift = 1e6*d_shift
  echo "shift_uv = $&shift"
  let isup = -i(Vsup)
  meas tran i_cyc avg isup from=11.5u to=14.5u
  meas tran i_off avg isup from=19.5u to=20.5u
  let iavg = 1e9*i_cyc
  let ioff = 1e9*i_off
  echo "iavg_na = $&iavg"
  echo "iq_off_na = $&ioff"
else
  echo "latch: no flip of q between dv = -20 mV and +20 mV"
end
.endc
.end
