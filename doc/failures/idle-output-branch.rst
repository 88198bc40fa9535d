Idle cells drew most of the rail current
========================================

What failed
-----------
The first population run at tt drew 650 to 720 nA from VDD in every row window, against the 360 nA limit,
and about 690 nA between reads, when no row was enabled.

Case
----
A disabled cell in a small deck at tt: its leg switch off, ENB and EQ at 1.8 V, A and B held at 0 V.
It drew 15.4 nA from VDD. With ENB at 0.4 V the same cell drew 1.5 nA.

Cause
-----
While a row is idle, LEG floats up to VDD, so Mp2 sits at Vsg near zero, and its n-well (B) is held at 0 V
by the reset, which forward-biases its body by 0.4 V. The LVT device then conducts about 15 nA into A,
which the reset NMOS returns to VSS. Fifty-six idle cells made most of the rail current.

Fix
---
Mp2's source now comes from VDD through a header (LVT PMOS, W = 1, L = 0.35) gated by ENB, so an idle
output branch has no path. The idle cell draws 1.7 pA, and the header drops microvolts at the 1 nA that
Mp2 carries while reading. The population run at tt then read 99 to 127 nA from VDD per row (two
samples, schematic).
