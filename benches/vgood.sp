vgood: VIN-good trip points, hysteresis, current, brown-out detection and fail-safe
* VIN from an ideal source through 0.1 ohm. The bias block supplies vbn (its EN follows the VIN
* source through 1 kohm, low from 1160 to 1200 us). VREF 0.5 V through 10 kohm. vgood's en through
* 1 kohm at the corner's vdd, so it sits below VIN while VIN is higher: high from 60 to 1900 us.
* Its edges take 1 us: with 0.1 us edges ngspice stopped at en falling (timestep too small).
*   100-700 us    VIN 1.0 -> 1.3 V at 0.5 mV/us: trip_v
*   780-800 us    VIN at vdd: ivgood_na
*   930-1012 us   steps inside 1.15-1.30 V, 150 mV in 2 us and in 0.2 us: false_trips
*   1040-1043 us  VIN 1.2 -> 0.9 V at 0.1 V/us: detect_us from the falling trip to vok low
*   1060-1124 us  VIN to 0 V for 2 us, then back at 1.0 V while the bias restarts: vok must stay low
*   1160-1200 us  VIN at vdd with the bias off: vok must read low (failsafe_v, the worse of the two)
*   1260-1860 us  VIN 1.3 -> 1.0 V at 0.5 mV/us: trip_fall_v
*   2060-2100 us  VIN at vdd, en low since 1900 us (the divider's caps charged to VIN): ioff_na

.option method=gear reltol=1e-4

Vsup vsup 0 pwl(0 0 40u 1.0 100u 1.0 700u 1.3 720u 1.3 740u {vdd} 900u {vdd} 910u 1.15
+ 930u 1.15 932u 1.3 950u 1.3 952u 1.15 970u 1.15 970.2u 1.3 990u 1.3 990.2u 1.15 1010u 1.15
+ 1020u 1.2 1040u 1.2 1043u 0.9 1060u 0.9 1061u 0 1063u 0 1064u 1.0 1124u 1.0 1134u {vdd}
+ 1240u {vdd} 1250u 1.3 1260u 1.3 1860u 1.0 1880u 1.0 1890u {vdd} 2100u {vdd})
Rsup vsup vin 0.1
Vmg vin ving 0
Vref vrefs 0 0.5
Rref vrefs vref 10k
Vbe bens 0 pwl(0 0 40u 1.0 100u 1.0 700u 1.3 720u 1.3 740u {vdd} 900u {vdd} 910u 1.15
+ 930u 1.15 932u 1.3 950u 1.3 952u 1.15 970u 1.15 970.2u 1.3 990u 1.3 990.2u 1.15 1010u 1.15
+ 1020u 1.2 1040u 1.2 1043u 0.9 1060u 0.9 1061u 0 1063u 0 1064u 1.0 1124u 1.0 1134u {vdd}
+ 1160u {vdd} 1160.1u 0 1200u 0 1200.1u {vdd} 1240u {vdd} 1250u 1.3 1260u 1.3 1860u 1.0 1880u 1.0 1890u {vdd} 2100u {vdd})
Rbe bens ben 1k
Ven ens 0 pwl(0 0 60u 0 61u {vdd} 1900u {vdd} 1901u 0)
Ren ens en 1k

XB vin 0 ben vbp vbn bok bias
XG ving 0 vref en vbn vok vgood
XCl vok 0 cparasitic c=5f

.control
tran 100n 2100u

* trips, current
meas tran trip_v find v(vin) when v(vok)=0.5 rise=1 td=100u
meas tran trip_fall_v find v(vin) when v(vok)=0.5 fall=1 td=1260u
meas tran vok_low_v find v(vok) at=95u
let ig = i(vmg)
meas tran ion avg ig from=780u to=800u
meas tran ioff avg ig from=2060u to=2100u
let hyst_mv = (trip_v - trip_fall_v)*1000
let ivgood_na = ion*1e9
let ioff_na = ioff*1e9

* detection at 0.1 V/us
meas tran t_cross when v(vin)=$&trip_fall_v fall=1 td=1040u
meas tran t_low when v(vok)=0.5 fall=1 td=1040u
let detect_us = (t_low - t_cross)*1e6

* fail-safe: restart below the falling trip, and the bias held off
meas tran vok_restart max v(vok) from=1063u to=1124u
meas tran vok_biasoff max v(vok) from=1180u to=1200u
let failsafe_v = vok_restart
if vok_biasoff gt vok_restart
  let failsafe_v = vok_biasoff
end

* vok falls below 0.5 V over the in-range steps
let low = v(vok) lt 0.5
let n = length(low)
let edge = low[1,n-1] - low[0,n-2]
let window = (time[1,n-1] ge 930u) * (time[1,n-1] le 1012u)
let false_trips = mean((edge gt 0)*window)*(n - 1)

echo "hyst_mv = $&hyst_mv"
echo "ivgood_na = $&ivgood_na"
echo "ioff_na = $&ioff_na"
echo "detect_us = $&detect_us"
echo "failsafe_v = $&failsafe_v"
echo "false_trips = $&false_trips"
.endc
.end
