# calibration_point, attempt 2: nd against VREF (the design as built)

- Design: commit 3a7c7de. While cal is high a gate (Mgp/Mgn in ip/ea.spice) parts nd, the common
  source's drain, from ng, so the first and second stages stay on their run bias, and the latch
  compares nd with VREF.
- Figures (trim bench, codes forced, no mismatch; balance code less the closed loop's best code
  at no load), CI run of 95ab011: +1 at tt, 0 at ss_cold, +5 at ff_hot. At ff_hot the balance
  is at code 33 and the closed loop is nearest 1.000 V at code 28: +4.3 mV at no load and +1.4 mV
  at 2 mA after trim. Goal offset_trim_ratio 0.41 (trimmed 3 sigma 2.30 mV against 5.65 mV).
- Cause of the ff_hot miss: the no-load pass gate rests 74 mV below VIN at ff_hot, where Mic
  leaves saturation, while the latch judges nd at 0.5 V.
- Why it stands: tt and ss_cold meet the row, vout_trimmed holds at every corner, and the trim
  pays in every mismatch sample. It is the design kept after attempt 3.
