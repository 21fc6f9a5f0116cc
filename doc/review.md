# soktrimldo review table

The plan's design review (design-review.md, "soktrimldo — design review of the plan", R1–R12)
and the second review's cases (issue "Cases from a second review of the plan"; that issue asks
for entries in doc/design_review.rst: this project keeps its review table here, in
doc/review.md, and the cases are entered below). Each finding names the test or run that shows
it handled and what that run gave. "full run" is `signoff run signoff/soktrimldo.toml` from commit
f337fa9 (the README's results table); "`signoff sim`" runs are single benches at one corner
made while designing, on the design of that moment. No layout is
drawn yet, so no figure here is from an extracted netlist.

| id | finding (short) | built into the design | test or run that shows it | state |
|---|---|---|---|---|
| R1 | weak drive of the pass gate both ways (peak currents were not simulated on their own) | class-AB stage 2 in ea.spice: exponential sink, current-comparator pull-up Pu (clamped one diode below VIN, trip at Iy = 6·Ir), soft-start limiter Mlim active in RELEASE only (ssb) | step bench (undershoot_mv, overshoot_mv, recover_us) at every corner | full run: undershoot 141.7 (tt), 126.9 (ss_cold), 168.3 (ff_hot) mV, row ≤ 200 met, stretch ≤ 80 missed; `signoff sim` step runs: back inside ±15 mV 3.9–4.5 µs after the release edge |
| R2 | supply rejection thin at ss_cold | Ic ≈ 80 nA for f_u ≈ 100 kHz; bleed 32 units (≈ 4.8 µA at tt) | psrr bench at every corner; loop bench prints lg1k_db_<load> | full run: 41.1 (tt), 40.7 (ss_cold), 40.9 (ff_hot) dB, row ≥ 36 met; `signoff sim` loop runs: 37–42 dB of loop gain at 1 kHz |
| R3 | pass in triode at 150 mV dropout | pass 200 × 5/0.13 µm, sized for 2 mA at ss_cold | dc bench: pass_vsd_margin_mv, ng_2ma_v, loadreg_mv at every corner | full run: load regulation 0.47 (tt), 0.35 (ss_cold), 2.51 (ff_hot) mV; `signoff sim` dc: VSD − VSD,sat +15 mV at ss_cold, +1.3 at tt, −22 mV at ff_hot (where the pass is strongest), ng at 2 mA 0.58–0.78 V |
| R4 | loop window open at the corners | Ic from the f_u target; Rz of rppd. Departure: Rz is 5 kΩ, not CL/(gmp0·Cc) ≈ 60 kΩ, and the no-load lead comes from a 1.5 pF feed-forward capacitor on the divider (doc/design-notes.md, "Limit cycle after a load step") | loop bench: pm_deg at six loads, every corner | full run: 54.1–79.8 (tt), 50.1–79.6 (ss_cold), 68.2–78.5 (ff_hot) deg; row ≥ 45 met, stretch ≥ 60 missed at tt and ss_cold |
| R5 | rhigh bias resistor off budget at the corners | rppd degeneration in bias.spice | bias bench prints iref_na, in_na at every corner | `signoff sim` bias: line current 79 (ss_cold), 101 (tt), 142 (ff_hot) nA at VIN 1.15 V, 0.79×–1.40× |
| R6 | divider mismatch outside the trim | two legs of 8 × 2.8/128.75 µm rhigh, 2884 µm² each, with dummies | enable and hold in the 12-sample mismatch run (vout_trimmed_mc, vout_hold_mc) | full run: −6.2 … +1.0 mV (enable, averaged windows; −6.2 … +4.0 mV with the worst instant), hold see R12; the divider's share is not separated yet |
| R7 | trim step grows at ff_hot | pair 15/1 µm at 0.2 µA a side; PMOS DAC with Iu = Iref/130 (the NMOS DAC gave 2.8 mV at ff_hot: design notes) | trim bench at every corner: lsb_mv, step_max_mv | full run: 0.66 (tt), 0.55 (ss_cold), 0.87 (ff_hot) mV |
| R8 | CI time | one start-up per enable run; BYP forces mid-scale live in RUN (enable reads untrimmed_mv after the trimmed figures) | .ci/run prints the whole-circuit run time at tt and the whole run's time | one enable run at tt: about 3 minutes on one core (three in parallel took 3 minutes); the whole `signoff run` took 49 minutes on 8 cores, above the plan's 30; .ci/run on a clean clone: 200 s for `make run`, 2499 s for `make test` (see Run times below) |
| R9 | timing from crossings | every instant comes from the stimulus: enable_times.txt, power_up_times.txt, hold_times.txt, step_times.txt; the bias deck writes t_ref into its records | tests/test_measure.py (enable, power_up at two VIN so t_ref moves, step, hold) and tests/test_bias_post.py: known answers, both orders, missing and garbled input | passing (make pytest, 55 tests) |
| R10 | code register without reset value | asynchronous reset on EN low or bok low to code 100000, released through two flops (rtl/sar.sv) | Icarus reset test from X (make logic-reset: unknown_outputs, wrong_reset_values); power_up bench's EN-low pulses | reset test: 0 and 0; power_up in the full run: after each of the three EN-low pulses RDY rose and VOUT settled within 57.5–60.5 µs, at every corner (t_us after the ramp 55.3–61.2 µs) |
| R11 | start keyed on bok alone; short EN low leaves the bias at zero | vgood and bok both gate the end of WAIT; EN low re-arms the bias start-up through a strong switch | power_up bench (EN low 0.5, 2, 10 µs); bias bench (1 ms ramp and the same pulses) | full run: bias start ≤ 9.0 µs in every case at every corner; power_up met at every corner |
| R12 | hold bench could not produce its figure | force inputs in the cosim wrapper only (rtl/sar_cosim.sv), bench top with those pins in benches/hold.sp; three transients with `reset` between temperatures | hold bench at every corner and in the mismatch run: err_mv, code_cold, code_hot, applied codes | full run, averaged windows: met at every corner and in all 12 samples (worst +11.1 mV). Re-measured on the same runs with the worst instant of each window (benches/measure.py since): −16.5 mV at ff_hot, −17.6 and +15.4 mV in samples 1 and 8, not met; a no-load oscillation after the VIN step (0.987–1.027 V at tt, 0 C) and settling in the first window; open, in signoff/pending |

## Cases of the second review

| case | what it said | what was done | state |
|---|---|---|---|
| 1 | bias start_us scores a reference that never starts as 0 µs, because the band is taken from its own final value | benches/post/bias.py already failed a case whose final line current lies outside 50–200 nA (the 100 nA design current, an absolute window) or whose bok is low at the end. tests/test_bias_post.py now shows it: a leakage-only record fails with "did not start" with bok high and with bok low. The bias bench at tt ran the 1 ms ramp and every case started | already handled; tests added |
| 2 | model agreement with the model's code forced on the transistors hides a wrong search | the model and its bench are not built. The rule is written into the pending row for the model: the transistors calibrate themselves through d_cosim at the same corner, their VOUT at 0 and 2 mA is compared with the model's VOUT after its own search, and both codes are printed | not built yet (listed in signoff/pending) |

## Run times (R8)

- One whole-circuit enable run at tt: about 3 minutes (three such runs in parallel, VIN 1.2, 1.15
  and 1.3 V, took 3 minutes of wall time on this machine; power_up and hold, which simulate about
  450 µs each, take about 9 minutes).
- The whole `signoff run` (30 enable, 15 hold, 3 power_up runs and the analog-top benches):
  49 minutes on 8 cores, against the plan's "near 30 minutes".
- .ci/run on a clean clone with an empty HOME (commit after f337fa9 with the same design files),
  8 cores: `make run` (logic build and one enable run at tt) 200 s; `make test` (measurement
  tests, lint, reset test, whole `signoff run`) 2499 s; it ended SIGNOFF OPEN with exit 0.
