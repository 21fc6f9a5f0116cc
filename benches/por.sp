por: power-on reset trips, release and detection times, current and a fast power-up

* VIN from an ideal source through 0.1 ohm, in four parts:
*   0 -> 0.5 V in 50 us, 0.5 -> 1.1 V at 1 mV/us (rising trip), {vdd} for 100 us (current),
*   1.1 -> 0.4 V at 1.17 mV/us (falling trip), then 0 V;
*   0 -> {vdd} at 0.1 V/us (release), then {vdd} -> 0 at 0.1 V/us (detection);
*   0 -> {vdd} in 1 us, after which pok must end high.
* The trips are VIN where pok crosses VIN/2 (after 30 us, above the range where every device is
* off and pok only follows VIN through leakage). release_us and detect_us run from VIN crossing
* those trips to pok crossing VIN/2 again.

Vsup vsup 0 pwl(0 0 50u 0.5 650u 1.1 660u {vdd} 760u {vdd} 770u 1.1 1370u 0.4 1380u 0
+ 1400u 0 1400.5u 0.3 1412u {vdd} 1470u {vdd} 1470.5u 1.1 1481u 0
+ 1500u 0 1501u {vdd} 1560u {vdd})
Rsup vsup vin 0.1
Vmeas vin vinp 0
Xdut vinp 0 pok por

* LOAD
Xload y pok vin 0 sg13g2_buf_1
XCw pok 0 cparasitic c=5f

.option method=gear reltol=1e-4
.control
set num_threads=1
* The kit's models stop with 'timestep too small' at pok's edges unless the step is held at 50 ns
tran 0.05u 1560u
let half = v(pok) - v(vin)/2
meas tran trip_rise_v find v(vin) when half=0 rise=1 td=30u
meas tran trip_fall_v find v(vin) when half=0 fall=1 td=770u
let ipor = i(vmeas)
meas tran i_vdd avg ipor from=700u to=760u
let i_na = 1e9*i_vdd
print i_na

let vr = trip_rise_v
let vf = trip_fall_v
meas tran t_up when v(vin)=$&vr rise=1 td=1400u
meas tran t_high when half=0 rise=1 td=1400u
meas tran t_down when v(vin)=$&vf fall=1 td=1470u
meas tran t_low when half=0 fall=1 td=1470u
let release_us = 1e6*(t_high - t_up)
let detect_us = 1e6*(t_low - t_down)
print release_us detect_us

meas tran fast_pok_v find v(pok) at=1560u
meas tran fast_vin_v find v(vin) at=1560u
meas tran fast_glitch_v max v(pok) from=1500u to=1501u
.endc
.end
