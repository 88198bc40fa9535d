The column driver cannot pull the column low at fs
==================================================

What failed
-----------
In the shifter bench at fs (27 C, 0.40 V) the column never fell. With the enabled cell's data gate at VDD,
IN stayed at 0.376 V, so no edge reached the shifter and every time figure failed. The same happens at every
fs crossing (0 and 70 C, 0.36 and 0.44 V, VDDH 1.80 and 1.98 V).

Case
----
benches/shifter.sp with the tristate stand-in: pull-down nfet_01v8_lvt W 1, L 0.5 with nfet_01v8 W 0.42,
L 0.15 in series, pull-up pfet_01v8_lvt W 1, L 0.35 with pfet_01v8_lvt W 1, L 0.35 in series.

Cause
-----
The pull-up's data PMOS sits at Vsg = 0 while the driver pulls low, and at fs the LVT PMOS at L 0.35 passes
39 nA at 27 C (11.6 nA at 0 C) with VDD/2 across it, against 9.7 nA (1.2 nA) from the pull-down. The
enable PMOS in series is on, so it does not help. This is the trap recorded in
shifter-fs-lvt-pmos-leakage.rst, now in the cell's driver.

Fix
---
The driver belongs to the cell, which has since changed it (cell-column-driver.rst): a W 8, L 0.5 pull-down,
and a pull-up of three W 3, L 0.35 LVT PMOS in series, two of them on the data gate. The bench now drives
the column with that driver and seven idle copies of it, and the shifter meets its rows at all five corners
(``signoff sim signoff/vilkey.toml shifter``, schematic). The fs crossings are recorded in doc/crossings.rst.
