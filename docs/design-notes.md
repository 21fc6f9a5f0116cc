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
docs/review.md lists the departure under R4.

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
10 µA). Open; see signoff/pending.

## Calibration

**The search ran to code 111111.** The first whole-circuit enable run at tt kept every trial bit
and ended at code 63 with VOUT at 1.030 V. Cause: a polarity error between the latch and the
logic. A higher code sinks more current from n1d, which raises n1 and VOUT; the logic keeps a
trial bit when dec = 1, and the latch set dec = 1 when n1 was above n1d, which is when VOUT is
already high. Fix: the latch reads n1d on its inp and n1 on its inn (ldo.spice). enable at tt
now: code 28, VOUT 1.0025 V (untrimmed, at mid-scale, 1.0056 V).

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
