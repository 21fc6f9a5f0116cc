# Schematic against extracted

Every block is drawn, and every row of the sign-off simulates the extracted netlists. The table
below compares, for the rows of the loop, supply-rejection, step, dc, trim, bias, latch and
VIN-good benches, the sign-off run of the clean-clone CI run of commit 35b1ab9 (every block
extracted) with the same benches on the schematics (`signoff sim signoff/soktrimldo.toml ...
--schematic`, run afterwards in the same build by `make extraction-table`). The last column is the change of the value that the row is judged on
(its worst), extracted less schematic; a two-sided row has none. The plan budgets the extraction
at 5 deg of phase margin and 1 dB of supply rejection at any corner.

<!-- table -->
| row | corner | schematic | extracted | change of the worst |
|---|---|---|---|---|
| trim_lsb | tt | 0.6557 | 0.6557 | +0 |
| trim_lsb | ss_cold | 0.5473 | 0.5471 | -0.000111 |
| trim_lsb | ff_hot | 0.8672 | 0.8667 | -0.000524 |
| load_regulation | tt | 0.59 | 0.57 | -0.02 |
| load_regulation | ss_cold | 0.51 | 0.51 | +0 |
| load_regulation | ff_hot | 2.841 | 2.761 | -0.08 |
| phase_margin | tt | 66.75 … 89.32 | 63.24 … 85 | -3.5 |
| phase_margin | ss_cold | 69.52 … 93.62 | 66.27 … 89.59 | -3.26 |
| phase_margin | ff_hot | 73.7 … 84.27 | 70.96 … 79.52 | -2.73 |
| phase_margin_stretch | tt | 66.75 … 89.32 | 63.24 … 85 | -3.5 |
| phase_margin_stretch | ss_cold | 69.52 … 93.62 | 66.27 … 89.59 | -3.26 |
| phase_margin_stretch | ff_hot | 73.7 … 84.27 | 70.96 … 79.52 | -2.73 |
| undershoot | tt | 135.9 | 142.4 | +6.5 |
| undershoot | ss_cold | 120.9 | 125.5 | +4.61 |
| undershoot | ff_hot | 162.6 | 172.5 | +9.91 |
| undershoot_stretch | tt | 135.9 | 142.4 | +6.5 |
| undershoot_stretch | ss_cold | 120.9 | 125.5 | +4.61 |
| undershoot_stretch | ff_hot | 162.6 | 172.5 | +9.91 |
| psrr | tt | 39.02 | 39.09 | +0.0705 |
| psrr | ss_cold | 37.34 | 37.42 | +0.0837 |
| psrr | ff_hot | 39.94 | 40.01 | +0.0664 |
| bias_startup | tt | 0 … 8.062 | 0 … 8.412 | +0.35 |
| bias_startup | ss_cold | 0 … 9 | 0 … 9.36 | +0.36 |
| bias_startup | ff_hot | 0 … 7.068 | 0 … 7.503 | +0.435 |
| calibration_point | tt | 1 | 1 | two-sided |
| calibration_point | ss_cold | 0 | 0 | two-sided |
| calibration_point | ff_hot | 5 | 5 | two-sided |
| release_overshoot | tt | 107.6 | 119.6 | +12 |
| release_overshoot | ss_cold | 108.2 | 123.4 | +15.3 |
| release_overshoot | ff_hot | 118.9 | 127.5 | +8.61 |
| release_recovery | tt | 4.014 | 4.031 | +0.0172 |
| release_recovery | ss_cold | 4.194 | 4.564 | +0.37 |
| release_recovery | ff_hot | 3.825 | 3.895 | +0.0702 |
| latch_decisions | tt | 0 | 0 | +0 |
| latch_decisions | ss_cold | 0 | 0 | +0 |
| latch_decisions | ff_hot | 0 | 0 | +0 |
| latch_offset | tt | -0.003662 | 0.1697 | two-sided |
| latch_offset | ss_cold | 0.02319 | 0.1306 | two-sided |
| latch_offset | ff_hot | -0.3088 | 0.01343 | two-sided |
| latch_decision_time | tt | 13.79 | 13.56 | -0.228 |
| latch_decision_time | ss_cold | 23.47 | 21.71 | -1.76 |
| latch_decision_time | ff_hot | 8.78 | 9.143 | +0.363 |
| vin_good_trip | tt | 1.099 | 1.099 | two-sided |
| vin_good_trip | ss_cold | 1.1 | 1.1 | two-sided |
| vin_good_trip | ff_hot | 1.099 | 1.099 | two-sided |
| vin_good_hysteresis | tt | 23.01 | 23.79 | two-sided |
| vin_good_hysteresis | ss_cold | 23.29 | 24.1 | two-sided |
| vin_good_hysteresis | ff_hot | 22.18 | 22.92 | two-sided |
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

- Phase margin: the lowest margin at each corner fell by 2.7 to 3.5 deg and the highest by up
  to 4.8 deg (ff_hot, 84.3 to 79.5 deg), within the 5 deg budget. n1 and n1d, the first stage's
  high-impedance nodes, carry 46 and 56 fF of wiring in the drawn core, and the pass gate ng
  35 fF in the core and 76 fF in the pass.
- Load steps: the undershoot grew by 4.6 to 9.9 mV and the release overshoot by 8.6 to 15.3 mV
  (worst 172.5 mV against 200, and 127.5 mV against 150). The wiring on ng, which the class-AB
  stage must slew, is the likely cause; no run separated it from the other blocks' wiring.
- Supply rejection: within 0.1 dB. A first comparison showed 1.8 dB at ss_cold, which came from
  the schematic's finger widths of the input pair and mirror, not from the wiring; the schematic
  now writes those devices as drawn (design notes).
- The latch's offset moved by 0.1 to 0.3 mV, from the one crossing of its outputs that a mirrored
  layout cannot make symmetric (design notes).
- The bias's start-up is about 0.4 us slower, from 27 and 40 fF of wiring on y and vbn.
