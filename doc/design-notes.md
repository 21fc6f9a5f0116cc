# soktrimldo design notes

Each entry is a design failure met while building the first cut: what was seen, its cause and
the fix. Figures name the run that gave them; all come from schematic netlists (no layout is
drawn yet) through `signoff sim signoff/soktrimldo.toml BENCH --corner tt`, unless they say
otherwise.

## Loop

**Supply rejection 30 dB with the first stage-2 current.** The first cut set the common source's
quiescent current Ic to 19 nA from the hand budget. The loop bench gave f_u ≈ 30 kHz and 30 dB of
loop gain at 1 kHz, so PSRR at 1 kHz could not reach 36 dB. Cause: f_u = β·A1·gm2/(2π(Cc+Cg)) with
gm2 = Ic/(n·UT); the budget's A1 was optimistic. Fix: Ic ≈ 80 nA (ea.spice, Mic W/L 0.8).
Now (loop, psrr at tt): f_u 86–103 kHz over the six loads, 39.1–39.8 dB at 1 kHz, psrr 36.8 dB.
The psrr row is met with under 1 dB to spare at tt; the other corners have not been run yet.

**Phase margin at fast-hot with no load.** With Rz = 72 kΩ the no-load phase margin at ff_hot came
out near 58 deg (an earlier loop run, not kept); 60 kΩ restored it. This choice was later
replaced (next entry).

**Limit cycle after a load step (step bench).** With Cc = 10 pF and Rz = 60 kΩ in series from
VOUT to ng (zero on the no-load output pole, as architecture.md plans), the step bench at tt
(10 µA → 2 mA in 1 µs, VIN 1.15 V) dipped to 0.87 V, rang between 0.03 and 1.14 V, and ended
with the pass off and VOUT pulled below ground by the ideal load. Back at 10 µA it stayed in a
limit cycle between 0.83 and 1.15 V, although the small-signal phase margin was 76 deg. Cause:
two parts of the class-AB drive (review R1).
- Every stage-2 current reached the pass gate through Rz: a 5–10 µA class-AB current moved ng by
  I·Rz ≈ 0.3–0.6 V within Rz·Cg ≈ 150 ns, far faster than the loop could follow, so the
  describing-function gain of the class-AB stage grew with amplitude (stable small, unstable
  large).
- The pull-up Pu drove ng all the way to VIN. At light load the pass was then fully off and VOUT
  fell at (I_load + bleed)/CL ≈ 0.15 V/µs for 60 mV before the sink brought ng back through the
  dead zone between VIN and the light-load gate voltage; the sink then overshot, and so on.
Fix (step at tt after it: undershoot 99 mV, overshoot 109 mV on the release edge, back inside
±15 mV 6.9 µs after it; loop at tt: phase margin 72.6–97.7 deg over the six loads):
- Rz = 5 kΩ (comp.spice), enough to move the right-half-plane zero past crossover.
- The lead that Rz gave at no load now comes from a 1.5 pF feed-forward capacitor across the
  divider's upper leg (divider.spice), which also lets fb follow a VOUT step at once instead of
  through the legs' distributed RC.
- Pu's source sits one diode (Mpd, 10/0.2 µm) below VIN, so it lifts ng only to about
  VIN − 0.2 V, where the pass still conducts a few µA; Pu shrank from 8/0.5 µm to 1/0.5 µm.
Seven variants were run on a copy of the step deck (not kept): Pu onto the Rz–Cc node, a
limited common source with a second sink on that node, Rz of 5 kΩ alone, 20 kΩ and 0.5 kΩ with a
small Pu, and the feed-forward capacitor with three clamp-diode sizes. Only the feed-forward
capacitor together with the clamp removed the limit cycle; the 10/0.2 µm clamp gave the shortest
recovery (7 µs against 12 and 22 µs). This departs from architecture.md's "Rz ≈ CL/(gmp0·Cc)";
doc/review.md lists the departure under R4.

**No-load phase margin −9 deg at ff_hot.** After the limit-cycle fix the loop bench at ff_hot
(VIN 1.15 V) gave −9 deg with no load and 55 dB of loop gain at 1 kHz where the other loads gave
36 dB. Cause: the class-AB pull-up Pu rested half on. Its trip current Iy was 3·Ir, but at rest
Mcg carried 2.3·Ir at ff_hot (its VDS ~0.9 V against ~70 mV on its twin Mr: drain-induced
barrier lowering, and Mr near triode), so y sat 0.19 V below VIN and Pu carried 20 nA (an
operating-point run on a copy of the step deck); the comparator's gain through Mcg then joined
the loop. Fix: Iy = 6·Ir (Miy 2.4/5 µm): Pu rests at 1 nA, and ff_hot gave 87.5 deg.

**Load regulation 12.8 mV and supply rejection 32.4 dB at ff_hot.** With the loop stable, dc at
ff_hot gave 12.8 mV (limit 5) and psrr 32.4 dB (limit 36); the loop gain at 1 kHz there was
35.4 dB against 39 at tt. Cause: the stage-1 mirror (4/2.5 µm, W/L 1.6) put n1 and n1d at
75–90 mV at ff_hot, below 4·UT: Mn2 was in triode, n1's resistance fell, and the load sweep
(operating points at seven loads) showed A1·β ≈ 1.6. Longer Mr/Mcg (8 µm against 2 µm, less
DIBL) took it to 10 mV and 37.5 dB, not enough. Fix: mirror 2/10 µm (W/L 0.2, 20 µm² each), so
the mirror nodes rest ~0.16 V at ff_hot, and the common source 0.9/10 µm beside it. After it:
dc ff_hot 5.165 mV, psrr ff_hot 41.0 dB, tt 38.2 dB, ss_cold 40.1 dB; loop PM 78 (ff_hot),
70 (tt), 60.5 (ss_cold) deg. Load regulation at ff_hot is still 0.17 mV over its limit: from no
load to 10 µA the pass gate sits within 0.08–0.12 V of VIN, where the pull-up Mic leaves
saturation and the common source's current must follow it (operating points at 0, 1 µ and
10 µA). The remaining term was found next: see the following entry.

**A leaking pull-up switch on the pass gate.** The operating points at ff_hot showed 13 nA more
pull-up than sink current at ng with no load, falling to 4 nA at 10 µA: more than half of the
stage-2 current change across the light-load range. Cause: the T-switches that pull ng to VIN in
calibration and while EN is low (calsw.spice) were drawn on the premise that ng stays 0.3 V or
more below VIN, so the PMOS next to ng would see Vsg ≤ −0.3 V. At no load and ff_hot ng rests
0.08–0.12 V below VIN, and that 20/0.13 µm device leaked 13 nA, exponentially in ng: a
conductance at ng beside the common source's. Fix: the device on ng is 20/0.5 µm in both
T-switches (about 600 Ω on at ss_cold, enough for the few-µA peak sink). dc at ff_hot: 2.61 mV
(limit 5); at tt: 0.90 mV.

**Trim step 2.8 mV at ff_hot.** The trim bench gave 0.81 mV a code at tt but 2.82 mV at ff_hot
(limit 1 mV). Cause: the DAC's NMOS units (1/4 µm, Vth ≈ 0.13 V at ff_hot) carry 3.3 nA each at
Vgs = 0 there, so the 1 nA-a-unit reference diode sat at Vgs = VDS = 13 mV, in triode, while the
units at VDS ≈ 0.18 V were saturated: each unit carried 2.6–3.2× its share (a two-device
operating point at ff_hot showed 4.6 nA against 1.42). A source follower lifting the diode's drain
did not help: the follower leaked in the same way. Fix: PMOS units and reference (Vth ≈ 0.26 V at
ff_hot, 0.05 nA at Vsg = 0; the diode sits near 0.1 V), sourcing from VIN through PMOS steering
switches, with the same sign (VOUT rises with the code). That gave 1.15 mV at ff_hot: still over,
because n·UT and gm1 move more than the plan's UT ratio. Second fix: Iu = Iref/130 instead of
Iref/100. trim now: 0.66 mV (tt), 0.88 mV (ff_hot), 0.55 mV (ss_cold, run with Iref/130 or
just before it; the tt and ff_hot runs were after the change); the span at tt is 41.5 mV.

**VOUT 15 mV high at no load after a VIN step, ff_hot.** The enable bench at ff_hot, started
at VIN 1.15 V, read +10.3 mV in its last window (VIN stepped to 1.30 V, then 2 mA → 0), and a copy
of the step deck with the same sequence settled at 1.017 V with a 7 mV ripple. Cause: the bias
current fell from 134 to 73 nA in the LDO at VIN 1.30 V (operating points), although the bias
alone held 147 nA there. EN stays at the level it started with (1.15 V) while VIN steps to 1.30 V;
the bias's vbp reset switch (PMOS 1/0.13 µm) had its gate on the EN pin, so it saw Vsg = 0.15 V
and at ff_hot pulled vbp up; the bleed, Ic and the tail fell with it. Fix: the bias restores EN
to the VIN rail with two inverters (the first with a long PMOS) and drives that switch from them;
calsw's EN-branch T-switch on ng, 20 µm PMOS on the pin, gets the same. After it the bias holds
137 nA at VIN 1.30 V in the LDO, and the sequence settles at 1.0023 V.

**Open: a no-load oscillation after a VIN step, and hold windows that sit in settling.** Found
on reading the hold runs of the full sign-off run again: in the third hold transient at tt (0 C,
code forced at 100 us, VIN 1.20 -> 1.15 V at 102-104 us, no load) VOUT swung between 0.987 and
1.027 V with a period of about 6 us until the 2 mA load came at 116 us; the windows' averages
(−1.8 to +4.7 mV) had hidden it. Cause not yet found; the no-load loop at low temperature after
a line step is the place to look (the loop bench's no-load margin at ss_cold is the lowest of
all, 50 deg, and it is a small-signal figure only). What changed: benches/measure.py now takes
err_mv in every window as the worst instant, not the average (a row that holds VOUT within a
band holds every instant). Re-measured on the same runs: vout_hold misses at ff_hot (−16.5 mV),
vout_hold_mc in samples 1 (−17.6 mV) and 8 (+15.4 mV); the worst values sit in the first window
after the forced code and the VIN step (6 us after the step) and, at tt, in the oscillation. The
enable rows stay inside (−6.2 to +6.5 mV). Both hold rows are in signoff/pending.

## Calibration

**The search ran to code 111111.** The first whole-circuit enable run at tt kept every trial bit
and ended at code 63 with VOUT at 1.030 V. Cause: a polarity error between the latch and the
logic. A higher code sinks more current from n1d, which raises n1 and VOUT; the logic keeps a
trial bit when dec = 1, and the latch set dec = 1 when n1 was above n1d, which is when VOUT is
already high. Fix: the latch reads n1d on its inp and n1 on its inn (ldo.spice). enable at tt
now: code 28, VOUT 1.0025 V (untrimmed, at mid-scale, 1.0056 V).

**VOUT 6.9 mV high after trim at tt, 13–15 mV at ff_hot.** The first whole `signoff run` (stopped
once this showed) gave enable at tt: code 29, VOUT 1.0069 V, untrimmed 8.9 mV; at ff_hot 12.9 and
14.8 mV after trim; every mismatch sample 4–8 mV high. Cause: a systematic offset that the
calibration cannot see. With the mirror at W/L 0.2 and the PMOS DAC adding its current to the
mirror nodes, the common source (0.9/10 µm) carried Ic with n1 26 mV below n1d in closed loop;
Mcg then drew 3.2·Ir from n1 and the pair absorbed 26 nA as a 4.4 mV input offset (operating
points in closed loop and in calibration at code 32, tt). Calibration holds ng at VIN, so the
common source does not set n1 there and the latch balances n1 against n1d at n1 − n1d ≈ +11 mV.
Fix: Mcs 1/25 µm, chosen from operating points at tt, ff_hot and ss_cold so that closed-loop
n1 − n1d stays within 6 mV of the calibration's (0.5/10 µm matched at tt but missed by 28 mV at
ff_hot). Closed loop at code 32: VOUT 0.9997, 1.0011 and 0.9996 V at tt, ff_hot, ss_cold.

**Residual after trim.** At tt without mismatch the search leaves VOUT 2.5 mV high (about 3 LSB)
where the untrimmed error is 5.6 mV. The calibration sees only stage 1 with ng held at VIN; the
common source's systematic offset and the divider appear only with the loop closed. Within the
budget of architecture.md (systematic 0.6 mV, latch 1.5 mV); not yet split into its parts.

## Benches and measurement

**A measurement run in the wrong folder.** signoff starts a post script in the project's root;
the first benches/measure.py read the data files there and failed. It now changes to
$SIGNOFF_DIR first.

**A loop bench that wrote one file for every load.** `wrdata $il.dat` in a foreach loop is not
expanded by ngspice; `wrdata loop_{$il}.dat` is.

**$ROOT in a listed cell.** signoff copies a cell named in the configuration's cell list as it
is, so the d_cosim library path "$ROOT/build/sar_cosim.so" in sar_logic.spice was not replaced.
The logic is not listed as a cell; the whole-circuit decks .include it.

**Control-language comparisons.** In an ngspice .control block `<` and `>` are redirections:
`let k = a > b` wrote a file and left k empty. The hold bench writes `gt`. `option temp=…`
must come after `reset`, which restores the netlist's temperature.

**Wide single fingers.** The kit's PSP model gives wrong currents for a single finger much wider
than ~10 µm; every wide device is split into fingers of 5 µm or less (pass: 200 × 5 µm).
