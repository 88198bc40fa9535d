DOUT dips at the start of each enable
=====================================

What failed
-----------
In the reads of 2026-12-23 (read bench, extracted tile, two samples at tt and at ss_cold), 9 to 16 of the
128 enable windows of a read held two DOUT edges. A column whose DOUT was left high through the gap fell
about 0.1 us after the next enable and rose again once its new cell had settled. At sf, 0 C, 0.36 V with
VDDH at 1.62 V (scratch read, sample 1) 18 windows held two edges.

Cause
-----
A cell starts every read with A and B discharged, so its output inverter holds YA high and its tristate
stage pulls the column low from the enable until the cell decides. A column that reads 1 therefore reads
0 for the first microseconds of every enable, and the shifter follows it. In the gap no row drives the
column at all, so it also kept whatever charge the last row left on it.

Fix
---
The columns now return to 0 between rows. A new block, vilkey_colhold, takes the NOR of the eight ROW_EN
pins on VDDH and clamps every column to VSS while no row is enabled, so DOUT falls once in each gap (after
the shifter's falling delay, at most 1.2 us at the corners) and the next row starts from a low column. A
column that reads 1 then rises once in the enable. The read prints read.dout_extra_edges, and the row
dout_one_edge holds it at 0 at every corner. With the clamp, the scratch reads at tt, ss_cold, ff_hot,
sf, 0 C, 0.36 V and fs, 0 and 70 C, 0.36 V gave 0 extra edges.

Holding DOUT through the gap instead would have needed a keeper on each column and a cell that drives its
column only after it has decided, which changes the drawn cell.
