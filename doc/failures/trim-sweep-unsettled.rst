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

Each code is read from its own operating point with row 0 enabled, so VBN is settled by construction. The
search walks from code 8 one code at a time until the current crosses 80 nA, which takes two or three
operating points. That became affordable once the idle column drivers stopped floating
(cell-idle-driver-floats.rst): an operating point of the whole macro then converges by gmin stepping in
about 15 s.
