# soktrimldo datasheet

soktrimldo is a capless, always-on 1.0 V low-dropout regulator for IHP SG13G2 (sg13_lv devices).
It draws about 6 µA from VIN and trims the offset of its error amplifier at every enable, so the
output is set to a few millivolts without a fuse or a test-time trim. It is meant for the
retention SRAM and the wake-up logic of a die whose other supplies are off. Its only output
capacitor is 100 pF of on-chip MIM capacitance.

A two-stage amplifier (PMOS input pair with an NMOS mirror, a class-AB common-source second
stage) drives a PMOS pass array with a small bleed. Miller compensation (a capacitor with a
series resistor from VOUT to the pass gate) keeps the loop stable from no load to 2 mA. A 6-bit
binary-weighted current DAC in the mirror sets the offset. At every rising edge of EN the
calibration logic shorts the amplifier's inputs to VREF, holds the pass off, and runs a
successive-approximation search that compares the second stage's output with VREF in a dynamic
latch. It then releases the loop with a soft start, raises RDY and keeps the code until EN falls.

Figures in this sheet come from the CI run named in each section. "Transistors" means ngspice on
the kit's models; "extracted" means every analog block as Magic extracts it from its drawing
(shorted dummies dropped, the parallel fingers that the schematic writes with m joined) and the
kit's two standard cells of the logic's interface as Magic extracts them from the kit's layout
(signoff names such netlists "configured"); "model" means the real-number SystemVerilog model
(model/soktrimldo_model.sv); "flow" means the kit's stock OpenROAD flow.

## Pins

| pin | direction | description |
|---|---|---|
| VIN | supply | 1.15 to 1.30 V; the logic runs from VIN too |
| VSS | supply | ground |
| VOUT | output | 1.000 V, 0 to 2 mA |
| VREF | input | 0.5 V reference, MOS gates only (the benches drive it through 10 kΩ) |
| CLK | input | 1 MHz calibration clock; it can stop once RDY is high and must run from EN rising until then, and again from BO rising until RDY |
| EN | input | high: calibrate, then regulate; low: pass off, blocks off, logic reset; VOUT is not pulled down, and at fast, hot corners the pass's leakage can hold a light load well above 0 V |
| BYP | input | test only, tied low in use: while high the trim is held at mid-scale (100000) |
| RDY | output | high once the loop runs on the found code; VOUT may still be settling then: at ss_cold it enters 1.000 V ±15 mV for good about 7 µs after RDY, at tt and ff_hot by RDY (enable bench at ss_cold, every block extracted, a run of commit d944018 outside CI: 6.6 µs at VIN 1.15 V, 6.3 µs at 1.30 V; at tt and ff_hot calibration_time_enable equals the time of RDY); low at once when VIN falls below the brown-out trip |
| BO | output | brown-out: high from a VIN dip below the trip until the recalibration that follows it ends with RDY high; low while EN is low and after EN rises with VIN good |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.15 | 1.2 | 1.30 | V |
| temperature | 0 | 27 | 85 | °C |
| load current | 0 | | 2 | mA |
| VREF | | 0.500 | | V |
| CLK frequency | | 1 | | MHz |
| CLK edges (benches, through 1 kΩ) | | 10 | | ns |
| EN edges (benches, through 1 kΩ) | | 100 | | ns |

## Operation

EN high starts the bias. The logic leaves reset two clocks after EN, bok (the bias carries current)
and pok (the power-on reset) are all high, waits 12 clocks with VIN good (vok, trip about 1.10 V
rising with about 19 mV of hysteresis on a 0.5 mV/µs ramp; it is smaller on a slower ramp), and
then searches 6 bits at 3 clocks a bit. During the search the pass is off and VOUT is not driven.
The loop is then released with the second stage's sink limited for 24 clocks (RELEASE), and RDY
rises 58 clocks after EN. The code is held until EN falls or a brown-out re-arms the search,
whatever the temperature does; bok is ignored once RDY has been high, so a bias dip alone does not
restart the search.

## Brown-out

The VIN-good comparator stays on while EN is high (about 91 nA at tt with its 24.6 MΩ divider)
and serves as the brown-out detector: vok falls at about 1.085 V and rises at about 1.10 V. In RUN
a fall of vok sets the brown-out flag without a clock edge, so BO rises and RDY falls at once,
with CLK running or stopped. The loop keeps regulating on the held code, and VOUT follows VIN less
the pass's dropout. A system that stops CLK in RUN must restart it when BO rises.

Once vok has been high for 12 clocks the search runs again (the re-arm). The amplifier's inputs
are shorted to VREF and the latch reads the second stage as in the first calibration, but the
pass gate is left at its last level: the calibration switches' pull-up stays off and the
class-AB pull-up is held off (Myc), so VOUT stays up on the old code while the new one is found.
RELEASE then hands the pass gate back to the amplifier on the new code, RDY rises and BO clears.
A dip during the search or RELEASE sends the logic back to its wait, so no decision made on a low
VIN is kept; in a re-arm the loop then runs on the held code meanwhile.

Below about 0.8 V the power-on reset (por, about 21 nA at tt) holds every flop of the logic in
reset, whatever state the flops come back in, and for a few microseconds after VIN passes its
trip again. A full calibration follows as at power-up, with the pass off, and BO stays high
until it ends. A shallow dip shorter than the detector's response may pass unflagged, with the
code kept. EN low clears BO and resets the logic at any time.

Note that VOUT is not held low before RDY. In the power_up bench (VIN from 0 in 20 µs with EN
high, VREF already at 0.5 V) VOUT sits at 0.03 to 0.24 V with VIN at 0 and rises to 0.15 to
0.26 V while VIN passes 0.3 to 0.5 V, before the logic leaves reset and holds the pass off
(ff_hot to ss_cold). The path is VREF itself: with VIN near 0 the logic's outputs cal and calb
are at VSS, so the PMOS halves of the calibration switches conduct (source at 0.5 V, gate at
0 V), VREF reaches inn and fb, and the divider's upper leg lifts VOUT. An operating-point sweep
of the analog top at tt with cal and calb at VSS (schematic blocks, run beside the sign-off)
gave VOUT 0.13, 0.21, 0.30, 0.28, 0.03 and 0.01 V at VIN 0, 0.1, 0.2, 0.3, 0.4 and 0.5 V, with
1.1 to 1.5 µA drawn from VREF, and 0.3 mV at VIN 0 with VREF at 0 V. The largest level is
therefore about 0.3 V, and it ends once VIN passes about 0.4 V. A load that cannot take this
must be held off until VOUT has settled, about 7 µs after RDY at ss_cold.

## Electrical characteristics

From the clean-clone CI run of commit ea10267 (`signoff run signoff/soktrimldo.toml`), every block
extracted. min and max are taken over the three corners (tt 1.2 V 27 °C, ss_cold 1.15 V 0 °C,
ff_hot 1.3 V 85 °C) and over the bench's conditions at each (VIN 1.15 and 1.30 V where the row
asks, loads, windows); typ is the tt value or range. The table is generated by `python3
tools/results_table.py --datasheet doc/datasheet.md` from the run's spec/values.csv. The rows from
calibration_point on are limits of the project's own (their reasons follow).

<!-- characteristics -->
| parameter | limit | min | typ (tt) | max | unit | from |
|---|---|---|---|---|---|---|
| function_tt: VOUT at no load, after EN rises with VIN steady and the calibration ends | ≥ 0.985 and ≤ 1.015 | 1.001 | 1.001 | 1.001 | V | transistors, extracted |
| function: VOUT at no load, after EN rises with VIN steady and the calibration ends | ≥ 0.985 and ≤ 1.015 | 1.001 | 1.001 | 1.003 | V | transistors, extracted |
| vout_trimmed: VOUT - 1.000 V after calibration, printed at no load and at 2 mA | ≥ -15 and ≤ 15 | -0.7754 | 0.6982 … 4.958 | 5.774 | mV | transistors, extracted |
| vout_hold: code found at 0 C held at 85 C, and code found at 85 C held at 0 C; VOUT - 1.000 V at VIN 1.15 and 1.30 V, no load and 2 mA | ≥ -15 and ≤ 15 | -0.7747 | -0.2917 … 1.351 | 3.279 | mV | transistors, extracted |
| trim_lsb: VOUT span over the whole trim range divided by the number of code steps | ≤ 1.0 | 0.5471 | 0.6557 | 0.8667 | mV | transistors, extracted |
| load_regulation: \|VOUT(0 mA) - VOUT(2 mA)\| | ≤ 5 | 0.5 | 0.57 | 2.763 | mV | transistors, extracted |
| quiescent_current: VIN current less load current at no load after calibration, averaged in a transient | ≤ 12 | 6.097 | 6.097 | 6.097 | uA | transistors, extracted |
| phase_margin: loop phase margin, printed for loads 0, 10 uA, 100 uA, 500 uA, 1 mA and 2 mA | ≥ 45 | 63.23 | 63.23 … 84.99 | 89.58 | deg | transistors, extracted |
| undershoot: VOUT drop for a 10 uA to 2 mA load step with a 1 us edge | ≤ 200 | 125.6 | 142.4 | 172.6 | mV | transistors, extracted |
| psrr: supply rejection at 1 kHz with a 2 mA load | ≥ 36 | 37.42 | 39.09 | 40.01 | dB | transistors, extracted |
| calibration_time_power_up: EN high, VIN ramps from 0 in 20 us: time from VIN reaching 1.15 V until the calibration has ended and VOUT stays within 1.000 V +-15 mV | ≤ 100 | 57.82 | 58.34 | 71.16 | us | transistors, extracted |
| calibration_time_enable: VIN steady: time from EN rising until the calibration has ended and VOUT stays within 1.000 V +-15 mV | ≤ 100 | 57.51 | 57.51 | 69.16 | us | transistors, extracted |
| bias_startup: the self-biased reference reaches 90% of its final current: printed after a 20 us VIN ramp, a 1 ms VIN ramp (both from VIN reaching 1.15 V) and EN rising with VIN steady | ≤ 20 | 0 | 0 … 8.412 | 9.36 | us | transistors, extracted |
| model_agreement: post-calibration VOUT of the real-number model less that of the transistors, at no load and 2 mA, with the model's parameters from block simulations at the same corner | ≥ -3 and ≤ 3 | -0.5804 | -0.0031 … -0.0024 | 0.8599 | mV | model against transistors (every block extracted) |
| logic_bench: failed checks of the self-checking bench around the real-number model | ≤ 0 | 0 | 0 | 0 |  | RTL and model, Icarus |
| logic_reset: outputs that are unknown after reset, in Icarus | ≤ 0 | 0 | 0 | 0 |  | RTL, Icarus |
| flow_route: violations left after detailed routing in the sg13g2_stdcell flow | ≤ 0 | 0 | 0 | 0 |  | stock flow |
| flow_setup: worst setup slack at the slow and at the fast corner, with a 5% derate, printed for each | ≥ 0 | 9.195 | 9.195 … 9.669 | 9.669 | ns | stock flow, slow and fast |
| flow_hold: worst hold slack at the slow and at the fast corner, with a 5% derate, printed for each | ≥ 0 | 0.1031 | 0.1031 … 0.315 | 0.315 | ns | stock flow, slow and fast |
| flow_gl_netlist: ip/sar_gl.spice differs from the netlist tools/gl_spice.py makes of this run's 6_final.v (make gl renews it) | ≤ 0 | 0 | 0 | 0 |  | transistors, extracted |
| calibration_point: code at which the calibration balances (nd against VREF, codes forced) less the code at which the closed loop is nearest 1.000 V, no load | ≥ -1 and ≤ 1 | 0 | 1 | 5 |  | transistors, extracted |
| hold_at_range_edge: code found near an end of the trim range (input offset +-7 mV) at 0 C held at 85 C and the reverse, no load | ≥ -15 and ≤ 15 | -5.573 | -5.474 … 5.13 | 8.4 | mV | transistors, extracted |
| line_peak: VOUT excursion for VIN steps vdd -> 1.15 -> 1.30 -> 1.15 V in 2 us, at no load and 2 mA | ≥ -80 and ≤ 80 | -57.31 | -51.57 … 57.71 | 60.67 | mV | transistors, extracted |
| line_settling: time from each VIN step until VOUT stays inside 1.000 V +-15 mV | ≤ 15 | 0 | 1.997 … 9.033 | 10.6 | us | transistors, extracted |
| line_reversals: turns of VOUT by more than 5 mV within 10 us of each VIN step, no load and 2 mA: a damped response turns two or three times, the pull-up's burst of R22 eight or more | ≤ 4 | 0 | 1 … 3 | 3 |  | transistors, extracted |
| release_overshoot: VOUT rise for a 2 mA to 10 uA step with a 1 us edge, at VIN 1.15 V | ≤ 150 | 121 | 121 | 128.6 | mV | transistors, extracted |
| release_recovery: time from the 2 mA to 10 uA step until VOUT stays inside 1.000 V +-15 mV, at VIN 1.15 V | ≤ 8 | 3.917 | 4.06 | 4.596 | us | transistors, extracted |
| reenable_time: after an EN-low pulse in SEARCH (0.5 us) and in RUN (10 us): time from EN rising until RDY is high and VOUT stays inside the band | ≤ 100 | 57.41 | 57.41 … 57.91 | 64.56 | us | transistors, extracted |
| latch_decisions: wrong decisions in four strobes at +-1 mV about the latch offset | ≤ 0 | 0 | 0 | 0 |  | transistors, extracted |
| latch_offset: latch input offset at a 0.5 V common mode (nd against VREF) | ≥ -3 and ≤ 3 | 0.01343 | 0.1697 | 0.1697 | mV | transistors, extracted |
| latch_decision_time: strobe to decision with 1 mV of overdrive | ≤ 100 | 9.143 | 13.56 | 21.71 | ns | transistors, extracted |
| vin_good_trip: rising VIN at which vok goes high on a 0.5 mV/us ramp: below the lowest 1.15 V with margin | ≥ 1.07 and ≤ 1.13 | 1.102 | 1.104 | 1.104 | V | transistors, extracted |
| vin_good_hysteresis: rising less falling trip on a 0.5 mV/us ramp; it is smaller on a slower ramp | ≥ 10 and ≤ 50 | 17.96 | 18.77 | 19.11 | mV | transistors, extracted |
| calibration_switch_drop: VIN - ng with the pass gate held by the calibration switch against a 50 uA sink | ≤ 50 | 22.16 | 23.79 | 25.4 | mV | transistors, extracted |
| calibration_switch_leakage: leakage of the open switches into ng | ≤ 1 | 0.0005209 | 0.002795 … 0.01196 | 0.3 | nA | transistors, extracted |
| brownout_trip: falling VIN at which vok goes low on a 0.5 mV/us ramp: the brown-out trip | ≥ 1.05 and ≤ 1.12 | 1.084 | 1.085 | 1.085 | V | transistors, extracted |
| brownout_detect_us: VIN falling at 0.1 V/us through 1.12 V (the top of the trip's window) to BO high, for dips to 1.06, 0.5 and 0 V | ≥ 0 and ≤ 5 | 2.045 | 2.746 … 3.103 | 3.564 | us | transistors, extracted |
| brownout_recovery_us: VIN back above 1.15 V after each dip until RDY is high and VOUT inside 1.000 V +-15 mV for good; the 0 V dip starts the logic from a scrambled state | ≤ 100 | 57.01 | 58.21 … 62.45 | 93.16 | us | transistors, extracted |
| brownout_vout_min: lowest VOUT from VIN's return above 1.15 V until RDY, after the dip to 1.06 V for 10 us: the re-arm keeps the pass on | ≥ 0.97 | 0.9893 | 0.9996 … 0.9996 | 1.002 | V | transistors, extracted |
| brownout_false_trips: BO rises, RDY falls and code changes over VIN steps of 150 mV inside 1.15..1.30 V in 2 us and in 0.2 us | ≤ 0 | 0 | 0 | 0 |  | transistors, extracted |
| calibration_dip_code: code after a VIN dip to 0.8 V for 5 us over the first strobe, and in RELEASE, less the code of the undisturbed start | ≥ -1 and ≤ 1 | 0 | 0 | 0 |  | transistors, extracted |
| calibration_dip_recovery: VIN back above 1.15 V after a dip inside the calibration until RDY is high and VOUT inside the band for good | ≤ 100 | 56.5 | 57.5 … 57.5 | 64.66 | us | transistors, extracted |
| por_trip: rising VIN at which the power-on reset releases pok, on a 1 mV/us ramp from 0.5 V: under the 1.05 V brown-out trip, above the standard cells' retention | ≥ 0.6 and ≤ 1.0 | 0.4442 | 0.8075 | 0.8075 | V | transistors, extracted |
| por_detect_us: VIN falling at 0.1 V/us through the power-on reset's falling trip (from its slow ramp) to pok low; negative where pok falls before VIN reaches that trip | ≥ -5 and ≤ 1 | 0.106 | 1.825 | 24.11 | us | transistors, extracted |
| por_release_us: VIN rising at 0.1 V/us through the power-on reset's rising trip to pok high: the flops see a held reset once VIN is up | ≥ 1 and ≤ 5 | -4.513 | 4.406 | 17.29 | us | transistors, extracted |
| por_current: VIN current of the power-on reset at the corner's VIN | ≤ 20 | 20.56 | 20.56 | 20.56 | nA | transistors, extracted |
| por_fast_power_up: pok after VIN rises from 0 in 1 us: the reset releases on a fast ramp too | ≥ 1.0 | 1.15 | 1.2 | 1.3 | V | transistors, extracted |
<!-- /characteristics -->

## Trimmed and untrimmed VOUT spread

From the 12 fixed-seed mismatch samples at tt of the same CI run (bench enable, VIN 1.15 and
1.30 V, no load): untrimmed VOUT error (trim held at mid-scale by BYP) and trimmed error (code
found by the search).

| | the row's figure (statistic 3sigma, about the mean) | the four values signoff printed with it | source |
|---|---|---|---|
| untrimmed (offset_untrimmed) | -6.19 mV | -6.19 to +7.22 mV | transistors, extracted |
| trimmed (offset_trimmed) | -3.25 mV | -3.25 to +3.86 mV | transistors, extracted |
| ratio (goal offset_trim_ratio ≤ 0.5) | 0.52, not met (signoff/pending) | | |

![VOUT error over the mismatch samples](offset_hist.png)

The divider's own mismatch (about 2 mV at 3 sigma for its 2884 µm² legs) is outside the trim,
since the calibration shorts the amplifier's inputs to VREF and never sees the divider.

## Curves

Each plot is generated by `tools/plot_datasheet.py` (`make plots`) from the same CI run.

![Loop gain and phase at 0 and 2 mA](loop.png)

![Supply rejection against frequency at 2 mA](psrr.png)

The rejection falls to about 0 dB (slightly negative, −0.5 to −0.9 dB) above about 250 kHz,
where the loop has no gain left and the pass's gate follows VIN through its capacitances.

![Load step 10 µA to 2 mA and back](step.png)

The steps start and end at 10 µA; to or from no load both excursions are larger, and the drop
exceeds 200 mV at 85 °C. The step bench with the load's 10 µA ends set to 0, at tt, 85 °C and
VIN 1.15 V, every block extracted (a run of commit d944018 outside CI), gave a drop of 210.7 mV,
a rise of 141.6 mV and a return inside ±15 mV 8.7 µs after the release to no load.

![VIN steps at no load and 2 mA](line.png)

At 2 mA the VIN rise of 150 mV in 2 µs needs about 1 µA of pull-up on the pass gate. The
class-AB pull-up mirrors the excess of its sense current for it, so VOUT shows one notch of about
20 mV as the pull-up takes over and then follows smoothly (row line_reversals: at most 3 turns of
more than 5 mV within 10 µs of a step at any corner, against 9 to 11 when the pull-up still
switched fully on, design notes, R22).

![Start-up with EN high and a VIN ramp, then EN-low pulses](startup.png)

![VIN steps and dips to 1.06, 0.5 and 0 V at 2 mA](brownout.png)

The in-range steps leave BO low and RDY high. The dip to 1.06 V raises BO and drops RDY while
VOUT keeps its level, and the re-arm ends with RDY high and BO low about 57 µs after VIN is back.
The dips to 0.5 and 0 V take VIN below the power-on reset's trip: the logic starts afresh, the
pass is held off during the search, and VOUT returns with RDY.

![VOUT against trim code](trim.png)

## Quiescent current by block

From the iq bench (RUN, mid-scale code, no load, each block on its own supply source) of the same
CI run; transistors, extracted.

| block | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| bias | 0.226 | 0.175 | 0.323 | µA |
| VIN-good comparator and brown-out detector (on while EN is high) | 0.091 | 0.073 | 0.146 | µA |
| power-on reset | 0.021 | 0.010 | 0.058 | µA |
| core: amplifier and trim DAC | 0.687 | 0.526 | 0.983 | µA |
| calibration switches (off) | 0.002 | 0.000 | 0.136 | µA |
| latch (off) | 0.001 | 0.000 | 0.031 | µA |
| pass: divider and bleed | 5.066 | 3.864 | 7.304 | µA |
| total (VIN current) | 6.094 | 4.648 | 8.983 | µA |

The pass carries the divider's current (about 1 µA) and the bleed, which keeps the no-load
output pole above the loop's crossover. The latch and the calibration switches are off in RUN; at
ff_hot the calibration switches still leak about 0.14 µA from VIN. The logic's own current is
not in these runs (d_cosim draws none). `make logic-iq` simulates the flow's gate-level netlist
on the kit's transistors apart (doc/logic-iq.md): 0.047 µA at tt with CLK stopped in RUN and
1.30 µA with CLK at 1 MHz, 2.43 and 3.99 µA at ff_hot; the ss_cold run stopped in ngspice. With
CLK stopped once RDY is high the IP draws about 6.15 µA at tt; with it running, about 7.4 µA.

## Project rows and their reasons

| row | limit | reason |
|---|---|---|
| calibration_point | ±1 code | the calibration must balance where the closed loop regulates; a code is 0.55 to 0.87 mV. Missed at ff_hot (+5 codes, +4.1 mV at no load), out of reach after three recorded attempts (signoff/pending) |
| hold_at_range_edge | ±15 mV | the output limit, for a code near an end of the range, where the trim step's temperature drift is largest |
| line_peak | ±80 mV | VIN steps of 150 mV in 2 µs at no load: the pass is cut only slowly (design notes, R13), and the runs after the fixes gave −52 to +60 mV |
| line_settling | 15 µs | the same steps; time back inside ±15 mV |
| line_reversals | 4 turns | a damped response turns two or three times by more than 5 mV within 10 µs of a VIN step; a pull-up that fires in bursts turns eight or more times (R22) |
| release_overshoot | 150 mV | 2 mA to 10 µA in 1 µs; the rise that the load sees before the pull-up cuts the pass. At VIN 1.30 V the rise is larger and exceeds 150 mV at ff_hot (152.0 mV: step bench at VIN 1.30 V, every block extracted, a run of commit d944018 outside CI); no row covers it. |
| release_recovery | 8 µs | time back inside ±15 mV after that release |
| reenable_time | 100 µs | an EN-low pulse in SEARCH and in RUN must be followed by a full calibration within the enable budget |
| latch_decisions, latch_offset, latch_decision_time | 0 wrong, ±3 mV, 100 ns | the latch reads nd, whose swing is about 280 mV a code near balance, so 3 mV is below 0.02 code; one clock phase is 1 µs |
| vin_good_trip, vin_good_hysteresis | 1.07 to 1.13 V, 10 to 50 mV | below the lowest VIN of 1.15 V with margin, and enough hysteresis to ride out supply noise |
| calibration_switch_drop, calibration_switch_leakage | 50 mV, 1 nA | the pass must be off during the search (VIN − ng small), and the open switches must not load the pass gate in RUN, nor in a re-arm search, where the pass gate is left floating |
| brownout_trip | 1.05 to 1.12 V | the falling trip lies below the lowest VIN of 1.15 V with room for the detector's offset, and above the level at which the loop loses regulation |
| brownout_detect_us | 0 to 5 µs | BO must rise before a slow dip has taken VIN far below the trip; timed from VIN crossing 1.12 V, the top of the trip's window |
| brownout_recovery_us | 100 µs | VIN back above 1.15 V to RDY high with VOUT in band, as the calibration-time rows allow from EN |
| brownout_vout_min | ≥ 0.97 V | the retention supply must not drop while the re-arm finds its new code; 0.97 V leaves 15 mV under the output band for the re-arm's hand-over |
| brownout_false_trips | 0 | VIN steps inside the range must not flag, re-arm or change the code |
| calibration_dip_code, calibration_dip_recovery | ±1 code, 100 µs | a dip inside the search or RELEASE must not leave a code decided on a low VIN (R28) |
| por_trip | 0.6 to 1.0 V | under the brown-out trip, above the standard cells' retention |
| por_detect_us | ≤ 1 µs | the flops must be held in reset before a fast fall has taken VIN far below the trip |
| por_release_us | 1 to 5 µs | the flops must see a held reset once VIN is up, and the calibration budget must not suffer |
| por_current | 20 nA at tt | a share of the 6 µA budget that the brown-out mode can afford |
| por_fast_power_up | ≥ 1.0 V | pok must end high after VIN rises from 0 in 1 µs |
| flow_gl_netlist | 0 | the committed gate-level netlist must be the one the flow makes of the present RTL |
| quiescent_goal (stretch) | 6.3 µA at tt | the quiescent current with the power-on reset and the detector on |

## Area

Every analog block is drawn by its own script (`make layout`); the areas are the sign-off's
figures of the same CI run. The blocks are not yet placed together: the assembled macro, with its
floorplan and the straps between blocks, is a later step.

| block | area | script |
|---|---|---|
| output capacitor (12 plates of 75 µm) | 72,421 µm² | layout/cout.py |
| core (ea, trim DAC, compensation, divider) | 52,089 µm² | layout/core.py |
| VIN-good comparator and brown-out detector | 37,007 µm² | layout/vgood.py |
| power-on reset | 6,794 µm² | layout/por.py |
| bias | 4,309 µm² | layout/bias.py |
| pass array with bleed | 2,858 µm² | layout/pass.py |
| calibration switches | 1,223 µm² | layout/calsw.py |
| latch | 754 µm² | layout/latch.py |
| calibration logic | 4,538 µm² of standard cells | flow (flow/run.sh) |

![The drawn blocks at one scale](layout.png)

`doc/layout.png`, generated by `make layout` (layout/overview.py and layout/render.py): from
left to right the output capacitor, the core, the VIN-good comparator, the bias, the power-on
reset, the pass, the calibration switches and the latch, side by side at one scale with no wiring
between them.

## Logic timing

From the flow bench of the same CI run: 0 routing violations; worst setup slack 9.19 ns and worst
hold slack 0.103 ns over the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a
5 % derate; 4,538 µm² of standard cells, one of them the power-on flag's latch (sg13g2_dllrq_1).

## Model agreement

The model bench takes every parameter of the model from block runs at the corner (VOUT at codes
24, 32 and 40, at 2 mA and at the other end of VIN, the loop's crossover, the calibration's
balance code, the VIN-good trips, the bias start and the soft-start slope), then lets the whole
circuit calibrate itself through d_cosim and the model run its own search on rtl/sar.sv. No code
is forced on either side. Figures from the model bench of the same CI run, every block extracted.

| corner | code, model | code, transistors | VOUT 0 mA, model / transistors (V) | VOUT 2 mA, model / transistors (V) | model less transistors at 0 and 2 mA (mV) |
|---|---|---|---|---|---|
| tt | 32 | 32 | 1.0009 / 1.0009 | 1.0003 / 1.0003 | -0.00, -0.00 |
| ss_cold | 30 | 31 | 1.0003 / 1.0008 | 0.9998 / 1.0004 | -0.54, -0.58 |
| ff_hot | 33 | 32 | 1.0041 / 1.0033 | 1.0006 / 0.9998 | +0.86, +0.86 |

## What was not run

- Noise: ngspice has no periodic noise analysis and its devices are silent in transient; no noise
  figure is given.
- The blocks are drawn and extracted one by one and simulated together through the schematic's
  top-level wiring (ip/ldo.spice, ip/soktrimldo.spice): the straps between blocks of an
  assembled macro, and their resistance and coupling, are not drawn or extracted. Wire
  resistance inside a block is not extracted either (signoff: "wire resistance is extracted only
  where parasitics = \"rc\""); capacitance is.
- Antenna rules and the kit's density rules were not run on the drawn blocks (signoff notes both).
- The logic's gate-level netlist is not simulated in the whole-circuit runs; d_cosim runs
  rtl/sar.sv through Verilator and draws no current. The logic's own supply current is simulated
  apart, on the kit's standard-cell transistors, by `make logic-iq` (more than half an hour a
  corner, so not in CI); its recorded figures are in doc/logic-iq.md.
- The power-on reset as drawn misses its own rows for detection (24 µs at ss_cold), trip (0.44 V
  at ss_cold), release (17 µs at ss_cold) and current (20.6 nA at tt against 20); they are in
  signoff/pending. The whole-circuit dips still end in a fresh calibration within 93 µs, because
  the reset holds the logic while VIN climbs back. At ss_cold the drawn reset falls only below
  about 0.48 V on a slow fall, and 24 µs after its trip on a fall at 0.1 V/µs, so a short dip
  there can return before the logic has been reset.
- Loads above 2 mA, VIN outside 1.15 to 1.30 V and temperatures outside 0 to 85 °C.
- Records too long for CI (the search across the whole trim range, VOUT at every code) use the
  model: `make model-records`, doc/model-records.md.
