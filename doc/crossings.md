# Crossings

We ran the short block benches once, outside CI, at the crossings of process, passives, supply and temperature that the ranges allow. The runs were made on 2026-12-25 between 08:49 and 09:01 UTC. Every figure below comes from the schematic netlists, because no block is drawn and extracted yet. The circuit and bench files were those of commit ea51464 during the whole run. The configuration signoff/soktrimldo.toml gained `set xtrtol=3` at 08:56, which bears on XSPICE bridges alone, and none of these benches contains one. Whole-circuit and long benches (enable, power_up, hold, hold_edge) were not run.

Each bench was run at each crossing with one command of this form:

    signoff sim build/crossings/crossings.toml BENCH --corner CORNER [--at temp=T | --at vdd=V] --samples 0 -j 1 --out build/crossings/BENCH_CROSSING

The configuration build/crossings/crossings.toml includes signoff/soktrimldo.toml and adds two corners for the passives against the transistors. It is kept out of signoff/ so that CI does not run it. The logs are in build/crossings/logs/ and the simulation folders are in build/crossings/BENCH_CROSSING/.

## Crossings

| crossing | corner and option | MOS | res, cap, hbt | VIN (V) | temperature (°C) |
|---|---|---|---|---|---|
| tt, 0 °C | tt, --at temp=0 | tt | typical | 1.20 | 0 |
| tt, 85 °C | tt, --at temp=85 | tt | typical | 1.20 | 85 |
| ss_cold, 85 °C | ss_cold, --at temp=85 | ss | wcs | 1.15 | 85 |
| ff_hot, 0 °C | ff_hot, --at temp=0 | ff | bcs | 1.30 | 0 |
| ff_hot, 1.15 V | ff_hot, --at vdd=1.15 | ff | bcs | 1.15 | 85 |
| ss_cold, 1.30 V | ss_cold, --at vdd=1.3 | ss | wcs | 1.30 | 0 |
| ss_bcs | scratch corner ss_bcs | ss | bcs | 1.15 | 0 |
| ff_wcs | scratch corner ff_wcs | ff | wcs | 1.30 | 85 |

The loop, dc and step rows carry `at = {vdd = 1.15}`, so these benches ran at 1.15 V at every crossing except ss_cold at 1.30 V, where the option replaced the row's supply and they ran at 1.30 V. For these three benches the ff_hot crossing at 1.15 V is the same condition as the regular ff_hot corner.

## Results

A range gives the lowest and highest value that the bench printed (over loads, VIN steps or start-up cases). Rows marked "(stretch)" gate nothing.

### loop

| crossing | pm_deg | rows |
|---|---|---|
| tt, 0 °C | 60.3 to 83.8 | phase_margin met, phase_margin_stretch met |
| tt, 85 °C | 59.8 to 80.7 | phase_margin met, phase_margin_stretch missed |
| ss_cold, 85 °C | 58.3 to 82.2 | phase_margin met, phase_margin_stretch missed |
| ff_hot, 0 °C | 65.7 to 84.2 | phase_margin met, phase_margin_stretch met |
| ff_hot, 1.15 V | 71.6 to 80.6 | phase_margin met, phase_margin_stretch met |
| ss_cold, 1.30 V | 61.6 to 86.8 | phase_margin met, phase_margin_stretch met |
| ss_bcs | 52.4 to 75.6 | phase_margin met, phase_margin_stretch missed |
| ff_wcs | 77.8 to 87.6 | phase_margin met, phase_margin_stretch met |

### dc

| crossing | loadreg_mv | pass_vsd_margin_mv | rows |
|---|---|---|---|
| tt, 0 °C | 0.49 | 9.8 | load_regulation met |
| tt, 85 °C | 0.73 | −18.3 | load_regulation met |
| ss_cold, 85 °C | 0.56 | −13.4 | load_regulation met |
| ff_hot, 0 °C | 0.72 | 5.5 | load_regulation met |
| ff_hot, 1.15 V | 2.90 | −22.5 | load_regulation met |
| ss_cold, 1.30 V | 0.40 | 167.0 | load_regulation met |
| ss_bcs | 0.38 | 15.0 | load_regulation met |
| ff_wcs | 4.11 | −22.8 | load_regulation met |

### trim

| crossing | lsb_mv | step_max_mv | cal_code | best_code | cal_error_codes | rows |
|---|---|---|---|---|---|---|
| tt, 0 °C | 0.591 | 0.60 | 32 | 31 | 1 | trim_lsb met, calibration_point met |
| tt, 85 °C | 0.808 | 0.82 | 33 | 32 | 1 | trim_lsb met, calibration_point met |
| ss_cold, 85 °C | 0.762 | 0.78 | 33 | 32 | 1 | trim_lsb met, calibration_point met |
| ff_hot, 0 °C | 0.645 | 1.78 | 32 | 30 | 2 | trim_lsb met, calibration_point missed |
| ff_hot, 1.15 V | 0.832 | 0.85 | 33 | 29 | 4 | trim_lsb met, calibration_point missed |
| ss_cold, 1.30 V | 0.582 | 0.59 | 32 | 31 | 1 | trim_lsb met, calibration_point met |
| ss_bcs | 0.546 | 0.55 | 33 | 32 | 1 | trim_lsb met, calibration_point met |
| ff_wcs | 0.882 | 0.91 | 32 | 26 | 6 | trim_lsb met, calibration_point missed |

For comparison we also ran the trim bench at the three regular corners (build/crossings/trim_ref_*). The calibration error was 0 codes at tt and at ss_cold and 5 codes at ff_hot, which is already listed in signoff/pending.

### psrr

| crossing | psrr_db | rows |
|---|---|---|
| tt, 0 °C | 39.8 | psrr met |
| tt, 85 °C | 39.5 | psrr met |
| ss_cold, 85 °C | 38.5 | psrr met |
| ff_hot, 0 °C | 39.5 | psrr met |
| ff_hot, 1.15 V | 39.5 | psrr met |
| ss_cold, 1.30 V | 39.0 | psrr met |
| ss_bcs | 42.2 | psrr met |
| ff_wcs | 36.5 | psrr met |

### step

| crossing | undershoot_mv | overshoot_mv | recover_us | rows |
|---|---|---|---|---|
| tt, 0 °C | 134.0 | 81.7 | 4.23 | undershoot, release_overshoot, release_recovery met |
| tt, 85 °C | 173.1 | 97.4 | 3.35 | undershoot, release_overshoot, release_recovery met |
| ss_cold, 85 °C | 169.9 | 107.4 | 3.89 | undershoot, release_overshoot, release_recovery met |
| ff_hot, 0 °C | 136.2 | 105.4 | 5.94 | undershoot, release_overshoot, release_recovery met |
| ff_hot, 1.15 V | 174.4 | 112.5 | 4.53 | undershoot, release_overshoot, release_recovery met |
| ss_cold, 1.30 V | 126.9 | 82.1 | 3.38 | undershoot, release_overshoot, release_recovery met |
| ss_bcs | 123.2 | 96.1 | 4.26 | undershoot, release_overshoot, release_recovery met |
| ff_wcs | 187.9 | 112.2 | 4.18 | undershoot, release_overshoot, release_recovery met |

The stretch row undershoot_stretch (80 mV) was missed at every crossing.

### line

| crossing | peak_mv | settle_us maximum | rows |
|---|---|---|---|
| tt, 0 °C | −43.8 to 59.7 | 8.39 | line_peak met, line_settling met |
| tt, 85 °C | −50.9 to 54.9 | 7.31 | line_peak met, line_settling met |
| ss_cold, 85 °C | −54.6 to 56.3 | 8.53 | line_peak met, line_settling met |
| ff_hot, 0 °C | −41.3 to 59.0 | 10.84 | line_peak met, line_settling met |
| ff_hot, 1.15 V | −52.3 to 52.9 | 6.33 | line_peak met, line_settling met |
| ss_cold, 1.30 V | −47.2 to 59.9 | 10.12 | line_peak met, line_settling met |
| ss_bcs | −40.9 to 67.6 | 11.75 | line_peak met, line_settling met |
| ff_wcs | −56.6 to 50.9 | 8.58 | line_peak met, line_settling met |

### bias

| crossing | start_us maximum | rows |
|---|---|---|
| tt, 0 °C | 8.16 | bias_startup met |
| tt, 85 °C | 7.96 | bias_startup met |
| ss_cold, 85 °C | 8.80 | bias_startup met |
| ff_hot, 0 °C | 7.34 | bias_startup met |
| ff_hot, 1.15 V | 7.17 | bias_startup met |
| ss_cold, 1.30 V | 8.76 | bias_startup met |
| ss_bcs | 8.13 | bias_startup met |
| ff_wcs | 7.93 | bias_startup met |

### latch

| crossing | offset_mv | tdec_ns | wrong | rows |
|---|---|---|---|---|
| tt, 0 °C | 0.009 | 13.7 | 0 | latch_decisions, latch_offset, latch_decision_time met |
| tt, 85 °C | −0.052 | 13.0 | 0 | latch_decisions, latch_offset, latch_decision_time met |
| ss_cold, 85 °C | 0.006 | 19.6 | 0 | latch_decisions, latch_offset, latch_decision_time met |
| ff_hot, 0 °C | −0.150 | 8.4 | 0 | latch_decisions, latch_offset, latch_decision_time met |
| ff_hot, 1.15 V | −0.143 | 12.2 | 0 | latch_decisions, latch_offset, latch_decision_time met |
| ss_cold, 1.30 V | −0.011 | 12.0 | 0 | latch_decisions, latch_offset, latch_decision_time met |
| ss_bcs | 0.028 | 22.9 | 0 | latch_decisions, latch_offset, latch_decision_time met |
| ff_wcs | −0.309 | 8.8 | 0 | latch_decisions, latch_offset, latch_decision_time met |

### vgood

| crossing | trip_v | hyst_mv | rows |
|---|---|---|---|
| tt, 0 °C | 1.0994 | 23.2 | vin_good_trip met, vin_good_hysteresis met |
| tt, 85 °C | 1.0989 | 22.7 | vin_good_trip met, vin_good_hysteresis met |
| ss_cold, 85 °C | 1.0993 | 22.9 | vin_good_trip met, vin_good_hysteresis met |
| ff_hot, 0 °C | 1.0991 | 23.0 | vin_good_trip met, vin_good_hysteresis met |
| ff_hot, 1.15 V | not run | not run | signoff refused the option |
| ss_cold, 1.30 V | not run | not run | signoff refused the option |
| ss_bcs | 1.0991 | 22.9 | vin_good_trip met, vin_good_hysteresis met |
| ff_wcs | 1.0992 | 22.7 | vin_good_trip met, vin_good_hysteresis met |

The vgood deck sweeps VIN with its own source and never reads {vdd}, so signoff stops both supply crossings with "SIGNOFF ERROR: the deck of bench vgood never uses {vdd}, which this row or its corners set". The two crossings differ from the regular ff_hot and ss_cold corners in the supply alone. At those two regular corners (build/crossings/vgood_ref_*) the trip point was 1.0986 V and 1.0996 V and the hysteresis 22.3 mV and 23.4 mV, all met.

### calsw

| crossing | drop_cal_mv | leak_na maximum | rows |
|---|---|---|---|
| tt, 0 °C | 22.5 | 0.014 | calibration_switch_drop met, calibration_switch_leakage met |
| tt, 85 °C | 26.4 | 0.211 | calibration_switch_drop met, calibration_switch_leakage met |
| ss_cold, 85 °C | 30.0 | 0.168 | calibration_switch_drop met, calibration_switch_leakage met |
| ff_hot, 0 °C | 19.0 | 0.063 | calibration_switch_drop met, calibration_switch_leakage met |
| ff_hot, 1.15 V | 24.8 | 0.275 | calibration_switch_drop met, calibration_switch_leakage met |
| ss_cold, 1.30 V | 21.8 | 0.005 | calibration_switch_drop met, calibration_switch_leakage met |
| ss_bcs | 25.4 | 0.003 | calibration_switch_drop met, calibration_switch_leakage met |
| ff_wcs | 22.2 | 0.341 | calibration_switch_drop met, calibration_switch_leakage met |

## Misses and findings

No block stopped working at any crossing. These rows were missed:

- calibration_point (limit −1 to +1 codes) was missed at ff_hot 0 °C with 2 codes, at ff_hot 1.15 V with 4 codes and at ff_wcs with 6 codes. With the code that the calibration finds, VOUT at no load lies 1.05 mV, 2.94 mV and 5.46 mV above 1.000 V (cal_vout_mv). The same row misses at the regular ff_hot corner with 5 codes.
- phase_margin_stretch (at least 60 degrees, stretch) was missed at tt 85 °C with 59.8 deg, at ss_cold 85 °C with 58.3 deg and at ss_bcs with 52.4 deg.
- undershoot_stretch (at most 80 mV, stretch) was missed at every crossing, from 123.2 mV at ss_bcs to 187.9 mV at ff_wcs.

These figures gate no row but should be looked at:

- At ff_hot 0 °C the trim is not monotonic. VOUT falls by 0.50 mV from code 32 to code 33 and then rises by 1.78 mV to code 34. At every other crossing each step lies between 0.54 mV and 0.91 mV. The operating points of this run needed source stepping six times, and we did not check whether the step comes from convergence.
- The pass device leaves saturation at 2 mA and VIN 1.15 V when hot (pass_vsd_margin_mv of −13.4 to −22.8 mV at 85 °C). Load regulation is still met, and the largest figure is 4.11 mV at ff_wcs against 5 mV.
- The smallest margins are at ff_wcs, with psrr 36.5 dB against 36 dB, undershoot 187.9 mV against 200 mV and load regulation 4.11 mV against 5 mV.

## Second pass with Rz of 20 kohm

After the main set, ip/comp.spice was changed in the work tree from Rz of 5 kohm to 20 kohm (not committed when this note was written). We ran loop, step, line and psrr again at the eight crossings with that file, between 09:03 and 09:07 UTC, with the same command form and --out build/crossings/rz20k/BENCH_CROSSING. Other netlist files were unchanged during this pass (ip/bias.spice and ip/calsw.spice were edited in comments only).

| crossing | pm_deg | psrr_db | undershoot_mv | overshoot_mv | recover_us | line peak_mv | line settle_us maximum |
|---|---|---|---|---|---|---|---|
| tt, 0 °C | 64.8 to 89.2 | 39.8 | 125.5 | 94.2 | 3.36 | −49.3 to 47.7 | 7.54 |
| tt, 85 °C | 64.0 to 85.8 | 39.5 | 160.1 | 120.5 | 3.90 | −51.8 to 49.9 | 6.75 |
| ss_cold, 85 °C | 63.1 to 87.8 | 38.5 | 155.7 | 111.6 | 4.10 | −46.8 to 50.5 | 7.80 |
| ff_hot, 0 °C | 69.3 to 88.5 | 39.4 | 128.5 | 93.5 | 4.15 | −59.8 to 48.1 | 6.22 |
| ff_hot, 1.15 V | 74.3 to 84.8 | 39.5 | 162.7 | 118.2 | 3.52 | −49.5 to 48.9 | 5.90 |
| ss_cold, 1.30 V | 66.5 to 92.9 | 39.0 | 118.1 | 95.8 | 3.84 | −39.8 to 46.7 | 8.99 |
| ss_bcs | 57.2 to 81.2 | 42.2 | 115.6 | 98.3 | 3.11 | −35.7 to 55.9 | 6.54 |
| ff_wcs | 80.3 to 92.0 | 36.5 | 174.6 | 122.5 | 4.54 | −68.8 to 45.6 | 7.83 |

Every binding and project row of these four benches was met in this pass. Of the stretch rows, phase_margin_stretch was missed at ss_bcs alone (57.2 deg), and undershoot_stretch was missed at every crossing.
