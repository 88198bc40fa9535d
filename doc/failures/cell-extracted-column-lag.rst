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

The output inverter's NMOS (and its dummy on B) is now W 10, L 0.5 in two fingers, against W 6, so ya falls
within about 1 us of A entering its band at ss_cold. Tried on copies of the ss_cold decks first (extracted
cell, 2026-12-22): a wider pull-up stack or header loaded ya more and did no better; a W 4, L 0.25 pull-down
gave a 1.81 us lag but a zero column at fs that did not fall within 20 us; L 0.35 and L 0.25 in the
inverter were slower (the LVT NMOS's reverse short-channel effect); W 8 gave 1.89 us and W 10 1.74 us.

``signoff sim signoff/vilkey.toml cell --corner ss_cold`` on the extracted cell (2026-12-23, 20 samples,
gear): cell_column_lag 1.35 to 1.82 us (sample 19), cell_column at most 12.75 us. The wider inverter adds
gate capacitance on A and B: on 80 seeds of the same deck the mean settling time of the 640 cells is
5.12 us with W 10 against 4.88 us with W 6 (both under the trapezoidal rule), at a lag of up to 2.32 us with W 6.
In sample 19 each column rises once, with a dip of about 10 mV below VSS just before it rises.
