# calibration_point, attempt 3: nd against a replica of the pass gate

- Design: commit 53ef0f9. The latch (NMOS input pair, PMOS isolation switches) compared nd with
  a diode-connected copy of the pass (13 of its 5/0.13 um fingers on 2 bleed units), powered by
  lat_en during the search only (ip/replica.spice).
- Figures: the replica sat 214, 321 and 79 mV below VIN at tt, ss_cold and ff_hot, against 225,
  338 and 74 mV for the no-load ng. The trim bench gave -1, -1 and 0 codes, so the row was met.
  The clean-clone CI run of that commit met every row but failed the goal offset_trim_ratio:
  trimmed 3 sigma 3.18 mV against 5.64 mV untrimmed (0.56, limit 0.5). In the transient search
  samples 3 and 9 at VIN 1.3 V ended at code 15 (-9.3 and -8.8 mV) where about 29 was due, and
  samples 11 and 12 stayed at 32 where about 34 was due.
- Why it was left: the search in the mismatch run was off by up to 14 codes, far beyond any
  mismatch of the replica or the latch, and the cause was not found (a disturbance of nd or of
  the replica at the strobe is suspected, not shown). Reverted in d877784.
