The extracted cell's column lags its node at ss_cold
====================================================

What failed
-----------

The CI run of commit 6638389 on a clean clone (2026-12-22), the first on the extracted cell, gave
cell_column_lag of 1.76 to 2.23 us at ss_cold (0.36 V, 0 C), with 15 of 20 samples over the 2 us row.

Cause
-----

Wire capacitance on the column driver's path, which the schematic did not carry: about 8 fF on the output
inverter's node ya, 6.5 fF on COL and 2 to 3 fF on the pull-up stack's inner nodes (the extracted cell of
that run, capacitance only). At ss_cold the driver's devices run in weak inversion from 0.36 V. One
ngspice run on a copy of the CI run's ss_cold sample 19 deck gave the CI's 2.23 us; the same deck with
the 51 extracted capacitors on ya, COL, up, um and dn taken out gave 1.80 us (extracted cell otherwise,
2026-12-22).

Fix
---

Not fixed yet (signoff/pending). The driver needs more current at ss_cold, or the wiring on its path
less capacitance.
