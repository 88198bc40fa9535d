Zero columns float up at fs and 0.36 V
======================================

What failed
-----------

In the crossing runs (cell bench, 20 samples each) the columns of cells that read 0 did not reach 10% of
VDD at fs, 0.36 V: up to 106 mV at 0 C and 80 to 270 mV at 70 C. At sf, 0 C, 0.36 V the latest column
came 2.7 us after its cell, against 2 us at ss_cold.

Cause
-----

The column's own pull-up stack, off with its gates at VDD, leaks 8.8 nA at fs, 0 C, 0.36 V and 135 nA at
fs, 70 C, 0.36 V, while the W 8 pull-down carries 7.4 nA and 65 nA with the column at 10% of VDD. We estimate
that keeping the pull-down twice above that leakage, with the column's rise still within 2 us at ss_cold,
needs a pull-down near W 25, whose gate the output inverter cannot drive in time.

Fix
---

The cell is drawn, so the fix sits at the foot of each column, in vilkey_colhold. A replica of an enabled
cell's pull-up stack (three LVT PMOS W 3, L 0.35, the top one on and the other two with their gates at VDD)
leaks into an LVT NMOS diode, and each column carries a mirror of twice that current. At fs, 70 C, 0.36 V
the sink roughly doubles what the W 8 pull-down can take, and at the other corners the replica's leakage
is a few nanoamperes or less, so a column that reads 1 is not slowed. In scratch reads of the whole macro
(2026-12-23, extracted tile, read bench deck with the column nodes saved) the highest zero column 20 us
after enable at fs, 70 C, 0.36 V, VDDH 1.98 V was 0.185 V without the sink, 0.089 V with a sink of twice a
W 2 diode's current and 0.041 and 0.045 V with the sizes above and the final shifter (samples 1 and 2). At tt the sink adds about
2 nA to each column that reads 1.

A longer pull-up in the cell (L 0.5) would cut its leakage at fs, 70 C seven times, but it also cuts its
current at sf, 0 C, 0.36 V from 8.2 nA to 1.4 nA (DC, two devices stacked under an enable switch), which
would add about 3 us to the column's rise there.
