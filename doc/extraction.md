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
