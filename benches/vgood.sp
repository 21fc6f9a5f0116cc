vgood: VIN-good trip points, hysteresis and current
* VIN from an ideal source through 0.1 ohm: 0 -> 1.0 V in 40 us, then 1.0 -> 1.3 V in 1.5 ms
* (0.2 mV/us), held, then 1.3 -> 1.0 V in 1.5 ms. The bias block supplies vbn (its EN tied to
* the VIN source through 1 kohm). VREF 0.5 V through 10 kohm. vgood's en (the logic's cal) through
* 1 kohm with 100 ns edges: high from 60 us, low from 1600 to 1650 us.
* Prints: trip_v (VIN at vok rising), trip_fall_v (VIN at vok falling), hyst_mv, vok_low_v (vok
* at VIN 1.0 V with en high), ivgood_na (vgood's supply current at VIN 1.3 V), ioff_na (en low).

.option method=gear reltol=1e-4

Vsup vsup 0 pwl(0 0 40u 1.0 100u 1.0 1600u 1.3 1700u 1.3 3200u 1.0)
Rsup vsup vin 0.1
Vmg vin ving 0
Vref vrefs 0 0.5
Rref vrefs vref 10k
Vbe bens 0 pwl(0 0 40u 1.0 100u 1.0 1600u 1.3 1700u 1.3 3200u 1.0)
Rbe bens ben 1k
Ven ens 0 pwl(0 0 60u 0 60.1u 1.0 100u 1.0 1600u 1.3 1600.1u 0 1650u 0 1650.1u 1.3 1700u 1.3 3200u 1.0)
Ren ens en 1k

XB vin 0 ben vbp vbn bok bias
XG ving 0 vref en vbn vok vgood
XCl vok 0 cparasitic c=5f

.control
tran 100n 3200u
let ig = i(vmg)
meas tran trip_v find v(vin) when v(vok)=0.5 rise=1 td=100u
meas tran trip_fall_v find v(vin) when v(vok)=0.5 fall=1 td=1700u
meas tran vok_low_v find v(vok) at=95u
meas tran ion avg ig from=1560u to=1595u
meas tran ioff avg ig from=1620u to=1645u
let hyst_mv = (trip_v - trip_fall_v)*1000
let ivgood_na = ion*1e9
let ioff_na = ioff*1e9
echo "hyst_mv = $&hyst_mv"
echo "ivgood_na = $&ivgood_na"
echo "ioff_na = $&ioff_na"
.endc
.end
