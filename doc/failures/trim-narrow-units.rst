Narrow trim units bend the trim law
===================================

What failed
-----------
The first reference used trim legs of W = 0.5, 1, 2 and 4 at L = 2 beside a fixed diode of W = 15, L = 2.
At tt the row current went 100.5, 81.9 and 71.9 nA at codes 0, 8 and 15, so the range was 1.40 instead of 1.5,
and the step from code 7 to code 8 was 4.6% while the steps around it were 1.6 to 2.3%.

Cause
-----
The nfet_01v8_lvt models carry a strong width dependence below a few microns. At the same gate voltage, a
W = 0.5, L = 2 device carries 0.72 of its share of the W = 15 diode at tt, 0.53 at ss_cold and 0.98 at ff_hot,
and W = 4 carries 0.81 to 0.93. The four legs therefore do not weigh 1, 2, 4 and 8, and the error changes from
corner to corner, so the trim search cannot learn it once.

Fix
---
We swept single devices against the W = 15 diode at all five corners. A device of W = 2, L = 12 carries 1/30 of
the diode within 1% at every corner, so it is the trim unit, and the legs are 1, 2, 4 and 8 repeated copies of it
behind their switches. The trim law now gives 100.5, 79.7 and 67.4 nA at tt, steps of 2.3 to 3.3%, and a range of
1.48 to 1.50 at every corner. The benches' trim_range, trim_step_largest and trim_step_smallest rows cover it.
