LVT PMOS leakage at fs holds the shifter input high
===================================================

What failed
-----------
At fs, 0 C, 0.36 V the column line and INB never fell below about 0.1 V. The input pair then stayed partly on,
and the latch node stuck near mid-rail with about 1 uA of crossover current in the buffer.

Case
----
Input inverter and bench driver with pfet_01v8_lvt 0.42/0.35 and nfet_01v8_lvt 0.42/0.5.

Cause
-----
The kit's fs section moves the LVT PMOS threshold so far that a 0.35 um device leaks 17 nA per um at
Vsg = 0 and 0 C, while the LVT NMOS gives only 2 nA per um at Vgs = 0.36 V. The off PMOS wins. At L = 0.5 the
leakage drops to 2 nA per um and at L = 1 to 0.18 nA per um, at the cost of pull-up at ss_cold and sf.

Fix
---
The input inverter uses pfet_01v8_lvt 1.26/0.75 and nfet_01v8_lvt 1.68/0.5, and the bench driver
0.84/0.5 over 1.68/0.5, so the NMOS is at least twice as wide as the PMOS and the PMOS is never shorter than
0.5 um. The cell's tristate output meets the same trap.
