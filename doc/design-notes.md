# soktrimldo design notes

Each entry is a design failure: what was seen, its cause and the fix. Figures name the run that
gave them. All come from schematic netlists through `signoff sim signoff/soktrimldo.toml BENCH`,
unless they say otherwise.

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
doc/design_review.rst lists the departure under R4.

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

**A no-load oscillation after a VIN step, and hold windows that sat in settling (R13, R14).**
The hold runs of the first cut showed VOUT swinging between 0.987 and 1.027 V at tt, 0 C, after a
VIN step at no load, and the worst hold errors sat in the first window, 6 us after the step. The
new line bench (VIN steps of 150 mV in 2 us) gave +85/-53 mV at no load, tt 0 C, and about 15 us
to settle within 2 mV. Two causes, seen in the waveforms of ng, px and y:
- On a VIN rise, Pu lifts ng only to px, one Mpd drop below VIN. Mpd is a 1/25 replica of the pass,
  so there the pass still carries about 25 times Pu's current, a little less than its no-load
  current, and VOUT falls only at (bleed + divider - pass)/CL, about 12 mV/us.
- On a VIN fall, n1 ran 0.5 V above its rest and the exponential sink pulled ng about 60 mV past
  its mark, so VOUT overshot by 83 mV after its 53 mV dip.

Tried on copies of the line deck at tt 0 C (none kept): Mpd 80, 120 and 400 um (the widest rang
without end, 120 um settled in 30 us), no clamp at all (limit cycle), Pu 0.5/0.5 and 0.3/1 um (no
change), and an NMOS discharge on VOUT switched from y (0.5, 1 and 2 um wide: all three
oscillated, since it is one more bang-bang path in the loop). Kept:
- Rdeg, about 100 kohm of rppd under Mcs, caps the sink near 5 uA (the architecture's peak).
  The VIN-fall overshoot fell from 83 to 50 mV. Rdeg raised n1 by Ic*Rdeg and so A1 (Mcg's
  source): f_u rose and the no-load margin at ss_cold fell to 44.9 deg. Mcs went from 1.0 to
  1.2 um wide to bring n1 back (1.4 um gave 37 dB of loop gain at 1 kHz, too little for psrr).
- Ck (0.5 pF) and Rb (about 1.1 Mohm of rhigh) feed VIN steps into the bleed's gate. A rise then
  sinks some 20 uA more from VOUT for about 2 us. The up-step peak fell from 85 to 47 mV.

After both: the line bench at the three corners gives -52 to +60 mV and VOUT back inside
+-15 mV within 10.1 us; the loop's margin is 58 deg or more. The pass is still cut only slowly
at no load, so the line rows take their limits from this (+-80 mV, 15 us).

The hold bench now opens each window 15 to 30 us after the last change and fails the run unless
VOUT has settled within 1 mV there; it prints the settling time (hold at tt: 3.2 to 18.5 us).

**Bursts on VOUT while VIN rises at 2 mA (R22).** The line bench at 2 mA showed a train of
spikes (about +36/-52 mV at tt, 9 to 11 turns of VOUT in 10 us) while VIN rose 150 mV in 2 us.
Inner nodes at tt (a copy of the line deck, schematic netlists) showed the cause: ng must rise
with VIN, which takes about 1 uA against Cc at 75 mV/us, while Mic gives 80 nA. The class-AB
pull-up then fired, and since y was a comparator node, Pu turned fully on, kicked ng by I·Rz and
cut the pass, VOUT fell, y recovered, and the cycle repeated every 0.5 us. Tried on copies of
the line and step decks at three corners: a 3 pF capacitor from VIN to ng (worse, 17 turns),
Rz 5 kohm (6 turns, worse falling edge), 50 to 200 kohm in series with Pu (200 kohm removed the
burst at tt, but 7 turns stayed at ff_hot and release recovery at ss_cold rose to 8.3 us), a
current source from vbp feeding Pu without the clamp (limit cycles at no load, as in R13), and a
mirrored VIN slope into ng (no change). Fix: a diode Mdy at y, so the excess of Mcg over Iy is
mirrored into ng about 50 times instead of switching Pu fully on. With Mdy on Pu's clamp px, the
enable bench at tt failed its last window (VOUT 88 mV high 27 us after the 2 mA release at VIN
1.30 V): Mcg's excess then flowed through Mpd, held px low, and the pass, 25 times Mpd, stayed
on. Mdy now sits on its own clamp Mpd2, a 1/53 copy of Mpd. Line and step at the three corners
(copies of the decks, schematic netlists): at most 3 turns, line peak 48 to 55 mV (was 54 to
58), release overshoot 108 to 119 mV and recovery 3.8 to 4.2 us (was 4.4 to 5.3).
The row line_reversals (at most 4
turns of more than 5 mV within 10 us of a step) now watches for it.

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

**The calibration balanced the wrong point (R18).** In the first cut the latch compared n1 with
n1d while calsw held ng at VIN, but the closed loop regulates where the common source Mcs carries
Ic, about 11 mV of n1 - n1d away. The search therefore landed about 3 codes low (code 29 and
-2.3 mV at tt without mismatch, where mid-scale gave -0.3 mV). Fix: the latch reads the second
stage. Mic and Mcs share a node nd, which a gate (Mgp/Mgn) joins to ng except while cal is high.
In calibration nd is then the high-gain output of Mcs against Ic, and the latch compares it with
VREF. The trim bench prints the calibration's balance code (codes forced in calibration) against
the closed loop's best: 32/32 at tt, 32/32 at ss_cold, 33/28 at ff_hot. Enable at tt: code 32,
+0.25 mV. At ff_hot the no-load ng rests 74 mV below VIN, where Mic leaves saturation, while the
calibration judges nd at 0.5 V; the 5-code miss (+4.3 mV at no load, +1.4 mV at 2 mA) is listed
in signoff/pending. A threshold that follows VIN - 0.35 V (vbp) would centre the balance between
no load and 2 mA at every corner, but needs a latch with an NMOS input pair.

**The calibration point at ff_hot, third attempt (not kept).** vbp sits 271 mV below VIN at
ff_hot, while the no-load ng sits 74 mV below it, so a vbp threshold would miss by about 3 codes
there. The third attempt compared nd with a diode-connected copy of the pass (13 of its
5/0.13 um fingers on 2 bleed units, about the bleed's current density in the pass), powered by
lat_en during the search only, through a StrongARM latch with an NMOS input pair and PMOS
isolation switches, since both inputs then sit 0.07 to 0.35 V below VIN. The replica sat 214,
321 and 79 mV below VIN at tt, ss_cold and ff_hot, against 225, 338 and 74 mV for the no-load
ng, and the trim bench (codes forced, no mismatch) gave -1, -1 and 0 codes: the row was met.
The CI run of that commit (53ef0f9, clean clone) met every row but failed the goal
offset_trim_ratio: the trimmed 3 sigma over the 12 mismatch samples was 3.18 mV against 5.64 mV
untrimmed (0.56, limit 0.5), where the VREF latch gives 2.30 against 5.65 mV (0.41). In the
transient search the decisions were off by several codes: at VIN 1.3 V samples 3 and 9 ended
at code 15 (-9.3 and -8.8 mV) where about 29 was due, and samples 11 and 12 stayed at 32 where
about 34 was due, while nd moves about 220 mV a code at tt, far beyond any mismatch of the
replica or the latch. The cause was not found within the session; a dynamic disturbance of nd
or of the replica by the new latch at its strobe is suspected (not shown). The attempt was
reverted, and the VREF latch stands. Slips met while designing it, for a later attempt:
- NMOS hold devices to VSS on the latch inputs leaked about 2 nA from nd at ff_hot, 5.5 to 6.3 mV
  of offset through the latch bench's 4 Mohm source; PMOS pull-ups to VIN replaced them.
- 0.3/0.5 um PMOS isolation switches lifted the held inputs by about 75 mV through charge
  injection (2.3 mV of offset); minimum switches gave 0.9 mV.
- Two tail devices in series left their middle node on femtoamperes at ss_cold, and the trim
  bench's operating point fell back to a transient solution at 4 of 64 codes; one tail cured it.

**A held code far from mid-scale (R15).** The trim step is 2 Iu/gm1, which follows n UT, while
a mismatch offset does not. The hold_edge bench sends the code near an end of the range with an
input offset of +-7 mV (codes 7 to 58), finds it at 0 C or 85 C and applies it at the other:
-5.1 to +8.6 mV over the three corners. The held-code budget at VOUT, worst case:

- temperature drift of the correction at the range's edge: 6 to 8 mV (hold_edge);
- divider ratio, 3 sigma, outside the trim: 2 mV;
- calibration point, up to +4.3 mV at ff_hot with no load;
- quantisation: 0.5 mV.

That is about 15 mV if all add at one corner. A mismatch offset of 3 sigma (about 6 mV at the
input) uses 0.6 of the range and so about 0.6 of the drift term, which leaves 3 to 4 mV of margin
in practice. The code cannot follow the temperature, since it is frozen until EN falls.

**bok in the reset (R16).** The logic's reset was en & bok, so a bias dip in RUN would restart the
search without an EN edge. It is now en & (bok | rdy): bok is ignored once RUN is reached. The
Icarus test drops bok for five clocks in RUN and checks that code, cal and rdy are kept.

## Layout

**How signoff finds the core's children for LVS.** The drawn core is listed alone, and
ip/core.spice brings its children with `.include "ea.spice"` (and trimdac, comp, divider) above
its `.subckt`. signoff resolves a relative include next to the including file, and LVS matches
the flat extraction against that hierarchy; without the includes it stops with "the schematic of
... has no .subckt ...". This was settled on a two-resistor test layout first, where a wrong
connection failed LVS as it should. ngspice resolves the includes the same way, so the decks that
include ip/core.spice still run, and signoff replaces the core's definition with the extraction.

**Phase margin 48 deg with the first top-level wiring.** The first extracted core gave 48 deg
at tt with no load (64 on the schematic). n1, the first stage's high-impedance output, carried
122 fF of wiring against a budget of 60 fF. The tracks were shortened and spaced and ea was moved
up against the DAC, which brought n1 to 45.5 fF. Extracted core now: 63.4 (tt), 66.5 (ss_cold)
and 71.1 (ff_hot) deg (`signoff run signoff/core.toml`).

**Resistors drawn straight.** With bends the rppd PCell's `l` is per leg, so Rdeg and Rz are
drawn as straight segments in series (four of 47.5 um, two of 38.45 um), each a PCell.

**The output capacitor as first written broke MIM.g (R20).** ip/cout.spice listed four plates of
129.1 um square (16,667 um2 each), where the kit allows 5625 um2 a device. The capacitor is now
12 plates of 75 um square (101.4 pF with the edges), top plates joined on TopMetal1 and bottom
plates on one Metal5 plane, and the schematic lists the same 12 plates.

**A narrow device's gate contact hit its own diffusion.** In the first vgood drawing the 0.15 um
output NMOS failed Gat.d, Cnt.e and M1.b: the PCell widens a narrow device's source and drain
Activ to fit contacts, and the gate bar sat 0.2 um above the nominal width. The row helper
(layout/draw.py, device_rows) now places the bar above max(w, 0.3 um), which leaves every device
of 0.3 um and wider where it was (the core's extraction is unchanged).

**The VIN-good divider merged into one resistor in LVS.** The divider's Metal3 lines were first
extended only up to y = 0, below the lowest track of the rows that use them, so tap, nh and nb
were left unconnected and LVS merged all 23 units in series. The lines now run the cell's full
height.

**The bias's wire loads and first tracks.** LVS refused the schematic while it still held the
estimated wire loads (cparasitic, "ideal elements"); they were removed from every drawn block.
The first bias drawing carried all four field tracks across every channel, which put 41 fF on y
and 47 fF on vbn (estimates 3 and 5 fF); tracks drawn only where a device lands gave 27 and 40 fF,
and start-up is about 0.4 us slower than on the schematic. bias.wiring_fF (330 fF) includes about
185 fF of rppd bodies, which Magic extracts as floating nets with about 23 fF each to VSS.

**The latch's systematic offset from its wiring.** Magic couples wires up to 8 um apart (sidehalo
8 in the kit's extraction file), so a feed on one side of the StrongARM core or logic closer than
8 um shows up as offset. The first drawing fed en from the left and VIN and a trk jog from the
right; it gave -0.09 mV at tt by a lucky cancellation and +0.15 mV once en and trk moved onto the
axis. en, trk, rst and the supply drops now come down in mirrored pairs, the logic sits more than
8 um below the core, and a VSS line under track B mirrors the VIN rail over track A (that rail
alone had given +0.28 mV). A twisted crossing of xp and xn added 56 to 100 aF to xn (+1.0 to
+1.2 mV) and was reverted. What is left is the one crossing of xp and xn that a mirror layout
cannot make symmetric (dn to xp 3.1 aF above dp to xn): +0.17, +0.11 and +0.32 mV at tt, ss_cold
and ff_hot on the latch bench. Slips met on the way: the PCells' pSD 0.14 um apart in the logic
row (pSD.b; one pSD box over the row), a lone middle strip of a two-finger stack under M1.d
(extended), supply strips 0.07 um short of the rail (M1.b; run into the rail), the two tail
fingers joined only to their own pair source (LVS split XMt; a Metal2 bridge across the axis),
and the pair and cross-PMOS rows' pSD 0.30 um apart (row gap 1.0 um).

**The drawn pass made every run slower.** Magic extracts each of the pass's 200 fingers, its 8
dummies and the 32 bleed units as devices of their own. With them the loop bench took 3.5 times
and the step bench 4.4 times as long at tt, and an enable run 102 s against 66 s. The sign-off
now simulates Magic's netlists after layout/merge_parallel.py (`make extracted`): shorted
dummies (all four terminals on one net) are dropped, and identical parallel fingers are joined
into one device with m where the schematic itself writes one device with m (the pass and the
bleed, the trim DAC's 130 reference units, the tail, the clamp diode and the soft-start sink).
The matched units (pair, mirror, DAC bits) stay apart, each with its own mismatch draw. Each
net's junction area and every wiring capacitor are kept, and signoff accepts such a netlist only
if it matches the schematic and holds at least half of Magic's capacitance. The core went from
299 to 127 MOS, and an enable run at tt took 51 s with every block extracted, with VOUT within
0.002 mV of the unjoined netlists.

**The schematic's pair gave 1.8 dB more loop gain than the drawing.** With every block extracted,
supply rejection at ss_cold came out 1.8 dB below the schematic's (37.3 against 39.1 dB), over the
plan's budget of 1 dB for the extraction. Runs without junction areas in the extracted core gave
the same figure, so the wiring was not the cause: the schematic wrote the input pair as three
5 um fingers a side and the mirror as one 2 um device, while the drawing has six 2.5 um units and
two 1 um units a side, and the narrower units have less gain at ss_cold. ip/ea.spice now writes
the units as drawn, and extraction then costs 0.1 dB or less of rejection and 2.7 to 4.8 deg of
phase margin (loop and psrr benches, `signoff sim` beside the sign-off; n1 and n1d carry 46 and
56 fF of wiring).

**layout/rules.py passed two wide lines facing each other.** The wide-metal check measured the
space from every metal edge to the wide lines with KLayout's shielding on, and each wide line's
own copy in the metal layer then shielded a second wide line behind it: two 2 um Metal2 lines
0.22 um apart passed. Found while drawing the pass; the check now runs unshielded, with a test of
facing wide lines on Metal1 and Metal2.

## Brown-out

**A dip to 1.06 V was flagged late.** With the first detector of the brown-out mode (falling trip
1.073 V at tt) the brownout bench at tt, no load, raised BO 4.4 us after VIN crossed 1.12 V on
the dip that stops at 1.06 V, against 5 us. Cause: at 1.06 V the tap lies only 6 mV under VREF,
and the comparator's ~35 nA tail moves o1 at about 0.1 V/us with that overdrive; deeper dips
were flagged sooner. Fix: the hysteresis piece Rh from 0.4 to 0.2 of a divider unit, so the
falling trip sits at 1.085 V and the rising one stays at 1.10 V (hysteresis 18 to 19 mV). Now
(brownout, every corner, schematic por, the other blocks extracted): 2.0 to 3.6 us.

**A current-sink load drove VOUT below VSS.** The first brownout deck stepped a 2 mA current sink
on after the first calibration. After the 0 V dip the logic runs a full calibration with the
pass held off, and the ideal sink pulled VOUT below VSS until junctions conducted; fb followed,
the calibration switches' junctions fed inn, and the search ended on code 15 where the
undisturbed one gives 32 (tt). A retention supply's load falls with VOUT, so the deck's load is a
2 mS conductance (2 mA at 1.000 V), present from the start.

**The detector without a bias.** A dead or restarting bias leaves vbn at 0.13 to 0.27 V, too
little for any leakage-based pull-up to hold vok low with certainty. A long strong-inversion
PMOS stack (Md, six 0.15/95 um devices, 7.9 to 9.5 nA over the corners) pulls o2 high against
the vbn sink, so vok stays low until the sink's current is back. With Md's gates on VSS, ngspice
stopped with "timestep too small" as en fell; the gates are on the inverted EN, and the vgood
bench's en edges take 1 us.

**Detection slower once drawn.** The extracted detector flagged 1.5 to 1.8 us after its trip
(vgood bench, 0.1 V/us), against 0.8 us on the schematic. The tap did not lag; o1 took about
1.3 us to fall, set by the tail's gm against its 18 fF of wiring. The tail went up 1.5 times and
Cb down from 26 to 23 um, so the tap leads a falling ramp slightly: 0.9 to 1.2 us. Note that the
kit's rhigh model already holds its capacitance to substrate, and Magic adds about 25 fF a
divider node on top, so the extraction counts it twice.

**The instants of the second and third dips.** The dips deck times its dips from the first
transient's measured strobe and RELEASE. Those vectors belong to the first transient's plot and
are gone once the next transient runs, so the third one started with an empty time; the deck
keeps the instants as control variables (strings).

**The power-on reset's long reference stopped ngspice.** A first reset took its sink from a
line of ten 0.15/100 um PMOS in series (about 6 nA at 1.2 V, gates on VSS). The block bench ran
only with the step held at 50 ns, and every whole-circuit deck stopped with "timestep too small"
at a VIN ramp or a dip. A line of three ran at the decks' 0.5 us ceiling, so the reference is
three devices with their gates on q.

**A false release at low VIN.** With the three devices' gates on VSS the line conducts only above
two thresholds, while the detector's subthreshold current starts lower: on a 1 mV/us ramp at tt
g followed VIN at about 0.75 of it and pok rose at 0.50 to 0.58 V, then fell again once the line
turned on. With the gates on q the line needs one threshold and the sink is on before the
detector (schematic: rising trip 0.79 V, 19.9 nA, release 2.0 us at tt).

**Drawn, the reset did not see a falling VIN.** The extraction puts 42 fF on g and 29 fF on s
(the long devices' poly and drains, and the rows' tracks), against the 1 to 3 nA that the sink
carries near the trip. On a fall at 0.1 V/us pok no longer falls before VIN is near 0 V, where it
follows VIN down; the schematic, with 1 fF estimates, gives 0.9 to 2.3 us. The whole-circuit dips
still end in a clean reset, because pok holds the logic in reset while VIN climbs back, but the
por rows stayed open. A second path now acts on d without waiting for the sink: R holds the
recent VIN on a gate capacitor in a well of its own, and Mx turns on once VIN has fallen about
0.5 V below it. Extracted, pok falls 1.8 us (tt) and 0.1 us (ff_hot) after VIN crosses the trip,
but at ss_cold Mx turns on too late (24 us), and the tt current rose to 20.6 nA; the rows stay in
signoff/pending. A capacitor from g to VIN (tried, 7 and 10 um MIM) sped the fall at tt and ff_hot
but moved the tt rising trip down to 0.55 to 0.60 V and did not help ss_cold.

**The VIN-good divider on in RUN slowed every operating point.** With vgood powered in RUN, each
operating point of the analog top failed direct iteration and went through gmin stepping (about
3 s at tt), and at ss_cold the dc, loop and model decks settled on a point 14 mV (no load) or
3.4 mV (2 mA) off the level that the transients reach, which broke load regulation and the
model's agreement there. Those decks now have the whole-circuit decks' 1 Tohm node shunt and go
straight to gmin stepping (noopiter), which gave the earlier figures back. The trim bench's 128
points took 9 minutes at tt; it now runs every second code and 63 in RUN, interpolates the best
code between them, and runs the calibration's own search (6 points), with the same figures at the
three corners. noopiter and the node shunt each left one stray point in the trim sweep, so the
trim bench has neither.

**The logic's own current takes a gate-level run.** The flow's netlist on the kit's transistor
cells needs trtol 1 and a 1 ns step ceiling at every clock edge, or ngspice stops; at 1 MHz the
58 clocks into RUN had not ended after 30 minutes at tt. The logic_iq bench clocks it at 20 MHz
into RUN and scales the charge of one clock cycle to 1 MHz; it still took more than 30 minutes a
corner (signoff's time-out), so it runs as `make logic-iq`, outside CI.

## Benches and measurement

**Whole-circuit operating point at 0 C.** The first CI run with the extracted core lost five
whole-circuit runs (enable at ss_cold, hold at tt, ss_cold and in one sample): the operating
point with VIN up and EN low failed at 0 C through gmin and source stepping, and ngspice stopped
with "Transient op failed, timestep too small". The enable and hold decks now raise VIN from 0 in
their first microsecond, with EN still low, so the operating point is the trivial one at VIN = 0;
EN rises at 5 us as before, so no figure's reference moves.

**A measurement run in the wrong folder.** signoff starts a post script in the project's root;
the first benches/measure.py read the data files there and failed. It now changes to
$SIGNOFF_DIR first.

**A loop bench that wrote one file for every load.** `wrdata $il.dat` in a foreach loop is not
expanded by ngspice; `wrdata loop_{$il}.dat` is.

**$ROOT in a listed cell.** signoff copies a cell named in the configuration's cell list as it
is, so the d_cosim library path "$ROOT/build/sar_cosim.so" in sar_logic.spice was not replaced.
The logic is not listed as a cell; the whole-circuit decks .include it.

**Kit cells extracted but not simulated.** With every analog block extracted, the whole-circuit
rows still read "schematic": signoff noted that sg13g2_buf_1 and sg13g2_inv_1, the kit cells of
ip/sar_logic.spice, came from the kit's SPICE library. Listing both with the kit's layout made the
rows read "configured", but the deck's log said "redefinition of .subckt sg13g2_buf_1, ignored":
the library, included first through [spice], still won, so the label was not true. The library
is no longer included; the two cells come only from Magic's extraction of the kit's GDS
(`make extracted`), and the log of an enable run at tt has no redefinition.

**Control-language comparisons.** In an ngspice .control block `<` and `>` are redirections:
`let k = a > b` wrote a file and left k empty. The hold bench writes `gt`. `option temp=…`
must come after `reset`, which restores the netlist's temperature.

**Wide single fingers.** The kit's PSP model gives wrong currents for a single finger much wider
than ~10 µm; every wide device is split into fingers of 5 µm or less (pass: 200 × 5 µm).

**CI time: a kit buffer on the clock.** CI took 62 minutes on 8 cores, about 400 CPU-minutes,
of which the whole-circuit runs took 365 (enable 33 runs of about 6 minutes, hold 15 of about 9,
power_up 3 of about 12). An enable run at tt had 18,724 time points, about 87 in each clock
period even in RUN, where only CLK moves; 88 % of them fell within 30 ns of a clock edge. The
sg13g2_buf_1 on the CLK input switched in tens of picoseconds at every edge, and each edge cut the
time step to picoseconds, from which it grows back by at most a factor of 2 a step. CLK is now
read at the pin by the bridge (its 10 ns edge through 1 kohm is already clean); the other inputs
keep their buffers. One run each at tt: enable 360 to 117 s (8,823 points), hold 571 to 197 s,
power_up 737 to 189 s, with every figure unchanged to 0.01 mV except iq_ua, which lost the
buffer's switching current (6.03 to 5.99 uA). The enable bench also stops the clock after 80
cycles, once RDY is high (the logic is clock-count driven, RDY comes about 58 cycles after EN);
power_up keeps it running through RUN. A tolerance of reltol 1e-3 instead of 1e-4 gave another
20 % but moved err_mv by 0.1 mV, and was not taken.

**Three mismatch runs stopped after the clock change.** The first CI run after CLK lost its
buffer lost three of the 24 mismatch enable runs to "timestep too small": sample 11 at 22.52 us,
as the latch regenerated on a strobe, and sample 8 (both VIN values) at 62.51 us, with the
trouble on the VIN-good divider, which floats at VIN on leakage alone once cal is low. Copies of
the failed decks, run to the failing instant: sample 11 passed with the clock buffer back, or
with trtol 1 for the XSPICE run (`set xtrtol=1`), and failed with a 1 Tohm shunt on every node
(`.option rshunt=1e12`), with gmin 1e-11, or with a narrower threshold window on the clock's
bridge; sample 8 failed with trtol 1 and passed with the shunt. Both passed with both, and each
took about 50 s to the end of the deck against 117 s before, because the shunt also stopped
many rejected steps. The configuration now keeps trtol at 1, and the whole-circuit decks (and
the model bench's) add the shunt; it draws at most 1.3 pA a node, which no figure of theirs
resolves. The block benches do without it, since the calibration switch's leakage row reads
single picoamperes.

## Model

**Parameters from block runs.** The model bench (benches/model.py) takes every parameter of
model/soktrimldo_model.sv from runs of the analog top at the corner, with the core extracted and
the logic's outputs as sources: VOUT at codes 32, 24 and 40 (mid-scale value and central slope),
at 2 mA and at the other end of VIN; the loop's crossover at no load (tau_us = 1/(2 pi f_u)); the
calibration's balance code by a successive-approximation search on operating points in
calibration mode, interpolated between the last two codes; the VIN-good trips by DC sweeps up
and down; the bias start and the soft-start slope from one transient. The soft start is measured
from 0.2 to 0.6 V, because VOUT reaches only 0.78 V by the end of RELEASE at ss_cold and the loop
then takes over at full sink.

**A latch that decides on the strobe.** A first model took dec as a function of the error at all
times; a decision sampled one phase early then read the same value, and the logic fault passed.
The model latches dec on the rising strobe and holds it, as ip/latch.spice does, and reads 0
while lat_en is low.

**Unsigned wrap in the model.** `trim - 32` with an integer 32 is unsigned in SystemVerilog and
wrapped for codes below 32; the model subtracts a real constant.

## Logic flow

**Flow settings.** The stock flow on sg13g2_stdcell (flow/config.mk) takes the kit's own Liberty
(revision 0.1.4; the flow platform's copy is 0.1.3, with other footprint names) for synthesis and
for both repair corners. The core's lower corner is placed on the 3.78 um row grid, since the
floorplan otherwise moved it (IFP-0028). ABC gets its clock period from config.mk because the
platform reads `-period` literally from the SDC. Decap cells are left out of the fillers, since
they carry Metal1 inside and the flow places fillers after detailed routing.

**A clean route looks like a missing report.** A clean route leaves an empty 5_route_drc.rpt;
flow/report.py also requires the router's last violation count and its completion line in the
log, because the flow exits 0 with violations left.

**A loop through the asynchronous clears.** Yosys reports a logic loop in sar: rdy feeds arst_n
(bok is ignored in RUN), whose clear resets rsync, rst_n and so rdy. It can only spread a clear,
and a cleared flop holds until a clock edge; static timing does not see it, because OpenSTA
disables the clear-to-Q arcs.

**The second circuit fault and CI time.** The first second-circuit fault drew the trim DAC's
reference with 60 units where 130 were meant (schematic and layout, rebuilt by `make layout`),
which doubled the trim step, the model's lsb_mv, and was caught by trim_lsb at every corner. Its
check reran the trim bench (128 operating points, each with gmin stepping) at three corners
after the spec runs, about 5 minutes of CI's wall time, and the clean-clone CI run of ac55877
took 26.5 minutes. The fault now wires the VIN-good comparator one divider unit below its tap
(tests/faults/vgood_tap.patch): the rising trip, the model's vok_rise_v, moves from 1.10 to
1.22 V, and vin_good_trip catches it at every corner within 20 seconds (one run each on a
patched clone: 1.2214, 1.2219 and 1.2207 V).

**The brown-out logic in the stock flow.** Yosys turns `always_latch` with a reset into a plain
latch whose data and gate race, so rtl/sar.sv places the kit's sg13g2_dllrq_1 for the power-on
flag under `ifdef SYNTHESIS`, with the behavioural latch beside it for simulation. OpenSTA then
saw the latch's gate (pok) as unclocked; a clock on the pok port made CTS build trees on pok and
the reset net (+220 um2), so the clock por_gate sits on the latch pin alone, asynchronous to clk.
A maximum delay from EN to the BO port counted the port's 100 ns output delay and showed -90 ns,
so the bound adds it back. Verilator reports the scrambled start's hierarchical writes as
multiple drivers of sar.sv's flops; the waiver sits in rtl/sar_cosim.sv, so the product file
stays clean.
