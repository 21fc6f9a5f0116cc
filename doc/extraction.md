# Schematic against extracted

Every block is drawn, and every row of the sign-off simulates the extracted netlists. The table
below compares, for the rows of the loop, supply-rejection, step, dc, trim, bias, latch and
VIN-good benches, the sign-off run of the CI (every block extracted) with the same benches on the
schematics (`signoff sim signoff/soktrimldo.toml ... --schematic`, run beside it by
`make extraction-table`). The last column is the change of the value that the row is judged on
(its worst), extracted less schematic; a two-sided row has none. The plan budgets the extraction
at 5 deg of phase margin and 1 dB of supply rejection at any corner.

<!-- table -->
<!-- /table -->

## Budgets of the drawn blocks

Each block has a budget against its schematic. The figures come from `signoff sim` runs of the
block's bench made while drawing it, with that block extracted and the others as they were then;
the pass's drop is a hand calculation from the kit's sheet resistance.

| block | budget | drawn | source |
|---|---|---|---|
| pass | ng wiring at most 150 fF | 76 fF | extracted netlist |
| pass | strap drop at most 1 mV at 2 mA | about 0.7 mV, VIN to VOUT | Metal2 to Metal4 straps of 2 to 4.4 um, 103 mohm/sq plus 25 % for 85 C, 9 ohm a via (comment in layout/pass.py) |
| cout | at least 100 pF | 101.4 pF in 12 plates of 75 um | ip/cout.spice, as drawn |
| bias | line current within 5 % | within 0.02 % at every corner (101.4, 79.4, 141.7 nA at tt, ss_cold, ff_hot) | bias bench |
| vgood | rising trip within 5 mV | 1.0994 against 1.0992 V (tt), 1.0999 against 1.0996 V (ss_cold), 1.0986 against 1.0986 V (ff_hot) | vgood bench |
| latch | its rows hold | offset +0.17, +0.13, +0.01 mV against -0.004, +0.02, -0.31 mV; decision time 13.6, 21.7, 9.1 ns; no wrong decision | latch bench |
| calsw | leakage row holds | 0.003 to 0.30 nA against 0.004 to 0.34 nA (limit 1 nA) | calsw bench |

## Where the wiring cost margin

- Phase margin: 2.7 to 4.8 deg at the three corners (largest at ff_hot with 500 uA to 2 mA),
  within the 5 deg budget. n1 and n1d, the first stage's high-impedance nodes, carry 46 and 56 fF
  of wiring in the drawn core, and the pass gate ng 35 fF in the core and 76 fF in the pass.
- Supply rejection: within 0.1 dB. A first comparison showed 1.8 dB at ss_cold, which came from
  the schematic's finger widths of the input pair and mirror, not from the wiring; the schematic
  now writes those devices as drawn (design notes).
- The latch's offset moved by 0.1 to 0.3 mV, from the one crossing of its outputs that a mirrored
  layout cannot make symmetric (design notes).
- The bias's start-up is about 0.4 us slower, from 27 and 40 fF of wiring on y and vbn.
