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

Not mended. The five corners pass. Ways out are a weak current-sunk pull-down on each column outside
the cell, or a pull-up of longer L with a larger output inverter, at a cost in node capacitance.
