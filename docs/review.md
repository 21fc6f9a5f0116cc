# soktrimldo review table

The plan's design review (design-review.md, "soktrimldo — design review of the plan", R1–R12)
and the second review's cases (issue "Cases from a second review of the plan"; that issue asks
for entries in doc/design_review.rst: this project keeps its review table here, in
docs/review.md, and the cases are entered below). Each finding names the test or run that shows
it handled and what that run gave. "tt" means `signoff sim signoff/soktrimldo.toml BENCH
--corner tt` on schematic netlists; the corners ss_cold and ff_hot and the mismatch samples run
in `signoff run` (CI), whose results are in signoff/pending where a row is not met. No layout is
drawn yet, so no figure here is from an extracted netlist.

| id | finding (short) | built into the design | test or run that shows it | state |
|---|---|---|---|---|
| R1 | weak drive of the pass gate both ways | class-AB stage 2 in ea.spice: exponential sink, current-comparator pull-up Pu (clamped one diode below VIN), soft-start limiter Mlim active in RELEASE only (ssb) | step bench (undershoot_mv, overshoot_mv, recover_us) at every corner | tt: 99 mV undershoot (row ≤ 200 met, stretch ≤ 80 missed), back inside ±15 mV 6.9 µs after the release edge; other corners in CI |
| R2 | supply rejection thin at ss_cold | Ic ≈ 80 nA for f_u ≈ 100 kHz; bleed 32 units (≈ 4.8 µA at tt) | psrr bench at every corner; loop bench prints lg1k_db_<load> | tt: 36.8 dB (row ≥ 36 met), 39.1–39.8 dB of loop gain at 1 kHz; ss_cold in CI |
| R3 | pass in triode at 150 mV dropout | pass 200 × 5/0.13 µm, sized for 2 mA at ss_cold | dc bench: pass_vsd_margin_mv, ng_2ma_v, loadreg_mv at every corner | tt, VIN 1.15 V: margin −3.3 mV (VSD just under VSD,sat), ng 0.670 V, 1.57 mV load regulation; ss_cold in CI |
| R4 | loop window open at the corners | Ic from the f_u target; Rz of rppd. Departure: Rz is 5 kΩ, not CL/(gmp0·Cc) ≈ 60 kΩ, and the no-load lead comes from a 1.5 pF feed-forward capacitor on the divider (docs/design-notes.md, "Limit cycle after a load step") | loop bench: pm_deg at six loads, every corner | tt: 72.6–97.7 deg; other corners in CI |
| R5 | rhigh bias resistor off budget at the corners | rppd degeneration in bias.spice | bias bench prints iref_na, in_na at every corner | tt: 101 nA line current, bias block 226 nA; the corners' values go into the design notes from the CI run |
| R6 | divider mismatch outside the trim | two legs of 8 × 2.8/128.75 µm rhigh, 2884 µm² each, with dummies | enable and hold in the 12-sample mismatch run (vout_trimmed_mc, vout_hold_mc) | run in CI |
| R7 | trim step grows at ff_hot | pair 15/1 µm at 0.2 µA a side (weak inversion); DAC unit tracks the PTAT bias | trim bench at every corner: lsb_mv, step_max_mv | tt: 0.771 mV LSB, steps 0.76–0.80 mV; ff_hot in CI |
| R8 | CI time | one start-up per enable run; BYP forces mid-scale live in RUN (enable reads untrimmed_mv after the trimmed figures) | .ci/run prints the whole-circuit run time at tt and the whole run's time | enable at tt, three runs (VIN 1.2, 1.15, 1.3 V) in parallel: about 3 minutes |
| R9 | timing from crossings | every instant comes from the stimulus: enable_times.txt, power_up_times.txt, hold_times.txt, step_times.txt; the bias deck writes t_ref into its records | tests/test_measure.py (enable, power_up at two VIN so t_ref moves, step, hold) and tests/test_bias_post.py: known answers, both orders, missing and garbled input | passing (make pytest) |
| R10 | code register without reset value | asynchronous reset on EN low or bok low to code 100000, released through two flops (rtl/sar.sv) | Icarus reset test from X (make logic-reset: unknown_outputs, wrong_reset_values); power_up bench's EN-low pulses | reset test: 0 and 0; power_up at tt: see README results |
| R11 | start keyed on bok alone; short EN low leaves the bias at zero | vgood and bok both gate the end of WAIT; EN low re-arms the bias start-up through a strong switch | power_up bench (EN low 0.5, 2, 10 µs); bias bench (1 ms ramp and the same pulses) | bias at tt: every case started (start_worst_us 8.1); power_up at tt: see README results |
| R12 | hold bench could not produce its figure | force inputs in the cosim wrapper only (rtl/sar_cosim.sv), bench top with those pins in benches/hold.sp; three transients with `reset` between temperatures | hold bench at every corner and in the mismatch run: err_mv, code_cold, code_hot, applied codes | tt: see README results |

## Cases of the second review

| case | what it said | what was done | state |
|---|---|---|---|
| 1 | bias start_us scores a reference that never starts as 0 µs, because the band is taken from its own final value | benches/post/bias.py already failed a case whose final line current lies outside 50–200 nA (the 100 nA design current, an absolute window) or whose bok is low at the end. tests/test_bias_post.py now shows it: a leakage-only record fails with "did not start" with bok high and with bok low. The bias bench at tt ran the 1 ms ramp and every case started | already handled; tests added |
| 2 | model agreement with the model's code forced on the transistors hides a wrong search | the model and its bench are not built. The rule is written into the pending row for the model: the transistors calibrate themselves through d_cosim at the same corner, their VOUT at 0 and 2 mA is compared with the model's VOUT after its own search, and both codes are printed | not built yet (listed in signoff/pending) |
