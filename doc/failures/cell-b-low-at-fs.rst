Node B not at its rail at fs
============================

What failed
-----------

At fs a cell that read 1 held B at 59 mV, outside the 10% band, so settle_us reached 18 us.

The case
--------

fs, 0.40 V, 27 C, first inverter NMOS W = 0.42, L = 0.5.

Cause
-----

With A at VDD the LVT PMOS of the first inverter still conducts at Vsg = 0 at fs, and the forward-biased junctions
of Mp2 (its n-well is B) add to it. The small NMOS could not pull B within 40 mV of ground.

Fix
---

The first inverter's NMOS is W = 2, L = 0.5. B now settles at fs in under 2.4 us with at most 14 mV of margin.
