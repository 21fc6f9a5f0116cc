# soktrimldo

A capless, always-on 1.0 V low-dropout regulator on IHP SG13G2 (sg13_lv devices) that draws
about 6 µA and trims its error amplifier's offset at every enable. It feeds the retention SRAM
and wake-up logic of an edge inference accelerator while the rest of the die sleeps.

- VIN 1.15–1.30 V, 0–85 °C; VOUT 1.000 V for 0–2 mA; its only capacitor is 100 pF of on-chip
  cap_cmim.
- VREF 0.5 V (gates only), CLK 1 MHz calibration clock, EN, BYP (test: trim at mid-scale), RDY.
- At each EN rise: the bias starts, a 6-bit successive-approximation search shorts the
  amplifier's inputs to VREF and reads a latch, the loop is released with a soft start, and RDY
  rises. The code stays frozen until the next enable, whatever the temperature does.

Status: first cut on transistors. Every analog block is a hand-written SPICE subcircuit; the
calibration logic is SystemVerilog, run inside the whole-circuit ngspice bench through d_cosim
(Verilator). Nothing is drawn yet. What is not met or not built is listed in `signoff/pending`.

## Block diagram

```
            VIN ─────────────┬──────────────────────────────┬──────────────┐
                             │                              │              │
   EN ──► bias ─ vbp/vbn ──► ea (stage 1 ─ trimdac ─ stage 2, class-AB) ─ ng ─► pass ──┬──► VOUT
           │ bok             ▲ inp = VREF     ▲ inn                         │          │
           ▼                 │                │                comp (Cc+Rz, VOUT─ng)  cout 100 pF
   VREF ─► vgood ─ vok       │       calsw ◄──┴── fb ◄── divider (1 MΩ rhigh, Cff) ◄───┘
                             │        │ (cal: inn←VREF, ng←VIN; run: inn←fb)
                 n1, n1d ──► latch ─ dec
                                      │
   CLK ──► sar_logic (rtl/sar.sv via d_cosim, kit std cells) ─► t[5:0], cal, ss, lat_*, RDY
```

One block a file under `ip/`: bias, vgood, ea, trimdac, comp, divider, pass, cout, latch,
calsw (leaves); core, ldo, soktrimldo (wiring only); sar_logic (the logic behind kit cells).

## Commands

Tools this project needs, all on the machine: `signoff` (the project's sign-off command),
ngspice with the kit's OSDI models, Verilator (for d_cosim), Icarus Verilog, GNU make, Python 3
with NumPy; pytest is installed into build/venv by `make`.

    make run     # the main job: the whole circuit at typical (enable bench, tt, VIN 1.2 V); prints VOUT
    make test    # measurement tests, logic lint and reset test, then: signoff run signoff/soktrimldo.toml

`make test` ends with the sign-off's verdict. Its last line says what is signed off: **only
SIGNOFF PASS is signed off.** SIGNOFF OPEN means every failing item is on `signoff/pending`,
the list of figures not yet met and parts not yet built; CI (`.ci/run`) prints it.

While designing, one bench at one corner:
`signoff sim signoff/soktrimldo.toml BENCH --corner tt`.

## Results

RESULTS_TABLE

## Files

- `ip/*.spice` blocks; `rtl/sar.sv` the calibration logic, `rtl/sar_cosim.sv` its d_cosim wrapper
  (bench-only force inputs for the hold bench).
- `benches/*.sp` ngspice decks; `benches/measure.py` and `benches/post/bias.py` their
  measurements; `tests/` their tests and the logic's reset test.
- `signoff/soktrimldo.toml` cells, benches and options; `signoff/soktrimldo.limits.toml` an equal
  copy of the specification's locked rows; `signoff/pending` what is open.
- `docs/design-notes.md` design failures with cause and fix; `docs/review.md` the review table.
