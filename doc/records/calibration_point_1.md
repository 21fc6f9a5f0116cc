# calibration_point, attempt 1: n1 against n1d with ng held at VIN

- Design: the first cut on transistors (commit ccf1a05 and before). During the search calsw held
  the pass gate ng at VIN and the latch compared the mirror nodes n1 and n1d of the first stage.
- Figures: the search landed about 3 codes below the closed loop's best code at every corner.
  At tt without mismatch it found code 29 (VOUT -2.3 mV), where mid-scale gave -0.3 mV. In the
  12-sample mismatch run the trimmed VOUT was -2.7 +- 1.5 mV against -1.4 +- 2.3 mV untrimmed,
  worse than no trim in 8 of 12 samples (CI run of the first cut).
- Cause: with ng at VIN the common source does not set n1, so the latch balances the pair at
  n1 - n1d of about +11 mV less than the closed loop, where the common source carries its bias
  current (design review R18).
- Why it was left: the offset lies outside what the calibration sees. Attempt 2 reads the second
  stage instead.
