bias: start-up of the current reference, EN control and bias-good flag
* Stimulus: VIN from an ideal source through 0.1 ohm; EN through 1 kohm with 100 ns edges.
* Loads: vbp drives 16 PMOS 2u/20u (~3.0 pF of gate in subthreshold), vbn drives the 40-unit
* bleed sink (NMOS 1u/2u) and 15 NMOS 1u/20u (~1.5 pF in all): real kit devices, drains held.
* Sense: one unit PMOS 2u/2u on vbp (drain at VSS) and one unit NMOS 1u/2u on vbn (drain at
* 0.5 V), each through a 0 V source: ip and in are the currents that a block sees on each line.
* Cases (one transient each, written to bias_<case>.txt with wrdata for benches/post/bias.py):
*   ramp20u  VIN 0 -> vdd in 20 us, EN tied to VIN     t_ref = t0 + 20 us * 1.15/vdd
*   ramp1m   VIN 0 -> vdd in 1 ms, EN tied to VIN      t_ref = t0 + 1 ms * 1.15/vdd
*   en       VIN steady, EN rises                      t_ref = start of EN's rising edge
*   pulse0u5, pulse2u, pulse10u: started, then EN low for 0.5, 2, 10 us; t_ref = start of the
*            EN edge that ends the pulse
* Each file carries t_ref and the EN-low window as constant columns, taken from the stimulus.
* Printed here: ibias_na (bias block's own supply current, started, VIN = vdd), ioff_na (EN low),
* and ip/in at VIN 1.15 V and 1.30 V (line case).

.option method=gear reltol=1e-4
.param t0=1u tr=20u tstop=60u
.param a1=1u a2=21u a3=100u a4=100.1u a5=101u a6=101.1u
.csparam vdd={vdd}

Vsup vsup 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
Rsup vsup vin 0.1
Vmb vin vinb 0
Ven ens 0 pwl(0 0 {a1} 0 {a2} {vdd} {a3} {vdd} {a4} 0 {a5} 0 {a6} {vdd})
Ren ens en 1k

XB vinb 0 en vbp vbn bok bias

* loads on the lines (other blocks' mirror devices)
XLp dlp vbp vin vin sg13_lv_pmos w=2u l=20u m=16
XLn1 dln vbn 0 0 sg13_lv_nmos w=1u l=2u m=40
XLn2 dln vbn 0 0 sg13_lv_nmos w=1u l=20u m=15
Vdlp dlp 0 0
Vdln dln 0 0.8
* sense units
XSp dsp vbp vin vin sg13_lv_pmos w=2u l=2u
Vsp dsp 0 0
XSn dsn vbn 0 0 sg13_lv_nmos w=1u l=2u
Vsn dsn 0 0.5
* bok drives one standard-cell input
XCb bok 0 cparasitic c=5f

.control
set wr_singlescale
set wr_vecnames
let k = 1.15/vdd

* ---- ramp20u: VIN and EN ramp together in 20 us
alterparam t0=1u
alterparam tr=20u
alterparam a1=1u
alterparam a2=21u
alterparam a3=200u
alterparam a4=200.1u
alterparam a5=201u
alterparam a6=201.1u
reset
tran 10n 61u
let ip = i(vsp)
let in = -i(vsn)
let bok = v(bok)
let vin = v(vin)
let en = v(en)
let tref = 0*time + 1u + 20u*k
let tlo = 0*time - 1
let thi = 0*time - 1
wrdata bias_ramp20u.txt ip in bok vin en tref tlo thi

* ---- ramp1m: VIN and EN ramp together in 1 ms
alterparam tr=1000u
alterparam a2=1001u
alterparam a3=2000u
alterparam a4=2000.1u
alterparam a5=2001u
alterparam a6=2001.1u
reset
tran 100n 1041u
let ip = i(vsp)
let in = -i(vsn)
let bok = v(bok)
let vin = v(vin)
let en = v(en)
let tref = 0*time + 1u + 1000u*k
let tlo = 0*time - 1
let thi = 0*time - 1
wrdata bias_ramp1m.txt ip in bok vin en tref tlo thi

* ---- en: VIN steady (ramped in 10 us from t = 1 us), EN rises at 30 us
alterparam tr=10u
alterparam a1=30u
alterparam a2=30.1u
alterparam a3=200u
alterparam a4=200.1u
alterparam a5=201u
alterparam a6=201.1u
reset
tran 10n 70u
let ip = i(vsp)
let in = -i(vsn)
let bok = v(bok)
let vin = v(vin)
let en = v(en)
let ib = i(vmb)
let tref = 0*time + 30u
let tlo = 0*time - 1
let thi = 0*time - 1
wrdata bias_en.txt ip in bok vin en tref tlo thi
meas tran ioff avg ib from=20u to=29u
meas tran ion avg ib from=60u to=70u
let ioff_na = ioff*1e9
let ibias_na = ion*1e9
echo "ioff_na = $&ioff_na"
echo "ibias_na = $&ibias_na"

* ---- EN-low pulses after a start at 12 us: EN falls at 50 us for 0.5, 2 and 10 us
alterparam a1=12u
alterparam a2=12.1u
alterparam a3=50u
alterparam a4=50.1u
alterparam a5=50.5u
alterparam a6=50.6u
reset
tran 10n 91u
let ip = i(vsp)
let in = -i(vsn)
let bok = v(bok)
let vin = v(vin)
let en = v(en)
let tref = 0*time + 50.5u
let tlo = 0*time + 50u
let thi = 0*time + 50.5u
wrdata bias_pulse0u5.txt ip in bok vin en tref tlo thi

alterparam a5=52u
alterparam a6=52.1u
reset
tran 10n 92u
let ip = i(vsp)
let in = -i(vsn)
let bok = v(bok)
let vin = v(vin)
let en = v(en)
let tref = 0*time + 52u
let tlo = 0*time + 50u
let thi = 0*time + 52u
wrdata bias_pulse2u.txt ip in bok vin en tref tlo thi

alterparam a5=60u
alterparam a6=60.1u
reset
tran 10n 100u
let ip = i(vsp)
let in = -i(vsn)
let bok = v(bok)
let vin = v(vin)
let en = v(en)
let tref = 0*time + 60u
let tlo = 0*time + 50u
let thi = 0*time + 60u
wrdata bias_pulse10u.txt ip in bok vin en tref tlo thi

* ---- line: VIN 1.15 V, then 1.30 V (reference current at both ends of the VIN range)
alterparam vdd=1.15
alterparam tr=10u
alterparam a1=12u
alterparam a2=12.1u
alterparam a3=200u
alterparam a4=200.1u
alterparam a5=201u
alterparam a6=201.1u
reset
tran 10n 50u
let ip = i(vsp)
let in = -i(vsn)
let bok = v(bok)
let vin = v(vin)
let en = v(en)
meas tran ip115 avg ip from=40u to=50u
meas tran in115 avg in from=40u to=50u
let ip115_na = ip115*1e9
let in115_na = in115*1e9
echo "ip_vin115_na = $&ip115_na"
echo "in_vin115_na = $&in115_na"
alterparam vdd=1.3
reset
tran 10n 50u
let ip = i(vsp)
let in = -i(vsn)
meas tran ip130 avg ip from=40u to=50u
meas tran in130 avg in from=40u to=50u
let ip130_na = ip130*1e9
let in130_na = in130*1e9
echo "ip_vin130_na = $&ip130_na"
echo "in_vin130_na = $&in130_na"
.endc
.end
