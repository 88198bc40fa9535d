A column could not fall after the equalize phase
================================================

What failed
-----------
In the read at tt (seed 2, schematic), the cell of row 4, column 2 settled to 0, but DOUT2 stayed high to
the end of the read. The column had fallen only from 0.40 V to 0.29 V 17 us after the cell decided.

Case
----
While A and B sit at the equalized point (about 0.26 V), the cell's tristate output drives the column high.
When the cell then settles to 0, its pull-down must discharge the column against the seven disabled cells on
the same column.

Cause
-----
The pull-down was an nfet_01v8_lvt of W = 0.42, L = 0.15. At that length the LVT device carries only 3.8 nA at
Vgs = 0.4 V and tt (22 nA at L = 0.5), because of its halo implant. The seven disabled cells hold their
output PMOS (gate at 1.8 V, source at VDD) against the column, and their leakage at about 0.3 V on the column
is of the same order, so the column stalled.

Fix
---
The pull-down is now W = 1, L = 0.5, about 50 nA at tt.
