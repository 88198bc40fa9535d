Short PMOS leaks at ff_hot on the 1.98 V rail
=============================================

What failed
-----------
The shifter drew 53 to 73 nA from VDDH while static at ff_hot, against a budget well under 10 nA.

Case
----
ff, 70 C, VDDH = 1.98 V, booster mirrors and buffer PMOS at L = 0.15.

Cause
-----
pfet_01v8 at L = 0.15 passes 32 nA per um at Vsg = 0 and Vsd = 1.98 V at ff, 70 C. At L = 0.25 it is
below 1 pA per um. The off booster mirror on the low node (1.68/0.15) alone carried 48 nA.

Fix
---
No device on VDDH is shorter than 0.35 um for PMOS or 0.25 um for NMOS. The static current at ff_hot is now
4.6 nA, almost all of it the bias branch.
