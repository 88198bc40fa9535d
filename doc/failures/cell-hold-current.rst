Holding current below 2.5 nA at ss_cold and sf
==============================================

What failed
-----------

The cell bench pushes a current ramping at 2 nA/us into A against its state and reports the current at which A
leaves its 10% band. At ss_cold the lowest of 20 samples held 1.07 nA, at sf 1.34 nA. The row cell_hold asks for
2.5 nA at ff_hot, where every sample held past 20 nA.

The case
--------

Every sample reads 1 at ff_hot, so the bench only exercised A high there. The case the row is meant for, A low with
the Mn2 drain junction forward-biased by B at 0.44 V, was not reached by any sample and is not covered yet.

Cause
-----

With A high, A is held by Mp2 against Mn2. Mp2 is a single W = 0.5, L = 0.35 unit carrying about 1 nA, and at
ss_cold and sf the PMOS is slow, so the margin above Mn2's current is near 1 nA.

Fix
---

Open. A version of the bench that forces the state before the hold test would cover A low at ff_hot. Raising the
output pair's current raises the holding current in proportion, at the cost of supply current and mismatch spread.
