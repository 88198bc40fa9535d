Trim sweep in one transient did not settle
==========================================

What failed
-----------

To spend one operating point on the whole trim search, we tried stepping TRIM through all sixteen codes in one
transient with row 0 enabled, 12 us a code, and averaging the row current over the last 2 us of each step. At
tt the currents were not monotonic: code 8 read 73.9 nA and code 9 77.0 nA, and codes 4 and 5 read the same.

Cause
-----

VBN carries the reference diode, the fifteen long trim units and the eight feed sinks, several picofarads
against the diode's 0.6 uS at 20 nA, so it settles with a time constant near 10 us. A code step that turns
four trim switches at once also kicks VBN through their gates. Twelve microseconds leave a few percent of the
step, which is as large as a trim step.

Fix
---

The search is a binary search again, and each code is read from a short transient (row 0 enabled at 1 us,
averaged from 6 to 8 us) whose operating point already holds the new code, so VBN starts settled. That needs
an operating point per code, which became cheap once the idle column drivers stopped floating
(cell-idle-driver-floats.rst).
