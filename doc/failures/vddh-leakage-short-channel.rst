VDDH leakage of minimum-length logic at ff_hot
==============================================

What failed
-----------
The first row bias mirror built its enable buffers, its delay precharge and its output inverter from
nfet_01v8 and pfet_01v8 at L = 0.15. At ff_hot (1.98 V, 70 C) one disabled row drew 32 nA from VDDH and an
enabled row 66 nA, so eight rows alone would pass the 200 nA static budget of VDDH.

Cause
-----
At L = 0.15 the off current of the 1.8 V devices rises steeply with drain bias and temperature, and each row
holds four inverters with one device off across the full VDDH.

Fix
---
Every 1.8 V device of the row bias mirror now has L = 0.5 or more.
A row then draws 22 pA disabled and 17 pA enabled at ff_hot, and about 10 pA at tt. The enable edges stay below
5 ns with eight cells of gate load. The vddh_disabled and vddh_enabled rows of the block bench cover it.
