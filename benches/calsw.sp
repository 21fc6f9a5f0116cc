calsw: ng pull-up strength and off-leakage, inn selection error
* Seven copies of calsw, each in one state, solved in one operating point.
* Stimulus: VIN through 0.1 ohm; VREF 0.5 V through 10 kohm; cal, calb, pub and EN as
* ideal levels through 1 kohm (gates only: no DC drop). Figures:
*   drop_cal_mv  VIN - ng with cal = 1 and a 50 uA sink on ng (the second stage, ff_hot)
*   drop_en_mv   VIN - ng with EN low, cal = 0 and the same 50 uA sink
*   leak_na      current the off pull-ups push into ng, ng held at 0.35 V and at VIN - 0.3 V,
*                in RUN and in a re-arm search (cal = 1, pull-up off); the largest magnitude holds
*   inn_err_uv   inn - vref in calibration with fb at 0 V (off fb-switch leaking from inn)

Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vrefs vrefs 0 0.5
Rref vrefs vref 10k
Vhi hi 0 {vdd}
Vlo lo 0 0
Rhi hi hin 1k
Rlo lo lon 1k
* fb: divider tap, 250 kohm Thevenin; at 0.5 V in regulation, at 0 V in the worst case of calibration
Vfb5 fb5s 0 0.5
Rfb5 fb5s fb5 250k
Vfb0 fb0s 0 0
Rfb0 fb0s fb0 250k

* 1: calibration, cal = 1, 50 uA sink on ng
X1 vin 0 fb5 vref inn1 hin lon lon ng1 hin calsw
I1 ng1 0 50u
* 2: EN low, logic still in RUN (cal = 0): only the EN branch pulls up
X2 vin 0 fb5 vref inn2 lon hin hin ng2 lon calsw
I2 ng2 0 50u
* 3, 4: RUN, both pull-ups off; ng held at the ends of its regulating range
X3 vin 0 fb5 vref inn3 lon hin hin ng3 hin calsw
Vng3 ng3 0 0.35
X4 vin 0 fb5 vref inn4 lon hin hin ng4 hin calsw
Vng4 ng4 0 {vdd-0.3}
* 5: calibration with fb at 0 V
X5 vin 0 fb0 vref inn5 hin lon lon ng5 hin calsw
I5 ng5 0 50u
* 6, 7: re-arm search after a brown-out, cal = 1 with the pull-up off; ng held as in 3 and 4
X6 vin 0 fb5 vref inn6 hin lon hin ng6 hin calsw
Vng6 ng6 0 0.35
X7 vin 0 fb5 vref inn7 hin lon hin ng7 hin calsw
Vng7 ng7 0 {vdd-0.3}

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let drop_cal = 1000*(v(vin)-v(ng1))
let drop_en  = 1000*(v(vin)-v(ng2))
* a source's current is positive when it flows into its + node from the circuit,
* so the current pushed into ng by the cell is +i(Vng)
let leak_lo = 1e9*i(Vng3)
let leak_hi = 1e9*i(Vng4)
let leak_arm_lo = 1e9*i(Vng6)
let leak_arm_hi = 1e9*i(Vng7)
let inn_err = 1e6*(v(inn5)-v(vref))
echo "drop_cal_mv = $&drop_cal"
echo "drop_en_mv = $&drop_en"
echo "leak_na = $&leak_lo"
echo "leak_na = $&leak_hi"
echo "leak_na = $&leak_arm_lo"
echo "leak_na = $&leak_arm_hi"
echo "inn_err_uv = $&inn_err"
.endc
.end
