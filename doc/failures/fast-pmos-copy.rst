Fast PMOS corners read all ones
===============================

What failed
-----------

Every cell reads 1 at ff_hot and fs, and also at ss_cold and sf, while tt gives 55% ones over 20 mismatch samples
(benches/cell.sp, 20 samples at each corner).

The case
--------

Mp1 is sized so that the row leg keeps about 0.14 V at ss_cold (Vsg 0.20 to 0.23 V at 10 nA). At ff_hot and fs the
same Mp1 runs at Vsd = Vsg = 1 to 3 mV, which is a tenth of Ut, so it is a resistor and its current is only a small
part of what its gate voltage would give in saturation. Mp2 has the same gate voltage but about 0.2 V across it at
the release point, so it sources several times its share and A is pulled high.

Cause
-----

The LVT PMOS moves about 0.33 V in Vsg over the corners at a fixed current density, while the window between the
leg's headroom at 0.36 V and 3 Ut at 70 C is about 0.18 V wide. No Mp1 width covers both ends. We also checked the
balance point of the output pair (A = B swept with the bodies on the node) against the first inverter's threshold
at each corner. The two move together only at tt and ss_cold. At sf the inverter threshold sits 50 to 70 mV below
the pair's balance point because its NMOS is fast, and the spread of the balance point from mismatch is only a few
tens of millivolts, so every skewed corner falls on one side.

Fix
---

None yet within the fixed ports. Trials that were run and did not help across all corners:

- A VBN-biased footer under the first inverter made its threshold track the pair at tt, ss_cold, ff_hot and fs
  (within 10 mV) but not at sf (70 mV low), and it left B too weak to settle at ss_cold and ff_hot.
- Wider or narrower inverter devices shift every corner together, so they only move where tt sits.

A fix probably needs the release point of A to be the PMOS pair's exact-copy point (A at the LEG voltage), which
needs another equalize path or a different row timing. The ones fraction stays reported at every corner by the
cell_ones_corners row.
