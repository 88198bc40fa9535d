The shifter is too slow at ss_cold and sticks at the fs crossing
================================================================

What failed
-----------
The delay from IN to OUT is 4.2 us rising and 4.0 us falling at ss_cold, against 2 us. At fs, 0 C,
0.36 V, VDDH = 1.98 V the rising delay is 6.5 us, and the falling delay is negative because the bench's column
driver lets IN fall so slowly that OUT has already fallen when IN reaches half of VDD. The static current there
is 301 nA with IN high and 718 nA with IN low. This is not fixed.

Case
----
benches/shifter.sp at ss_cold and at the crossing (an extra corner fs_cross in the private configuration).

Cause
-----
Two parts add up. The input pair at 0.36 V and 0 C gives about 4 nA into a latch node of several femtofarads,
and INB comes from a 0.4 V inverter whose LVT PMOS is weak at ss_cold, so each edge takes microseconds. The
boost path stops at the trip point of the node's inverter (about 1 V), and the rest of the swing is left to
the current limit, which carries only four times the bias current (about 0.3 nA at 0 C). At the crossing
that is not enough to finish the swing before the next edge, so the node sits near mid-rail and the buffer
conducts.

Next step
---------
Let the boost run until the node is near VDDH (cut it from the output stage through a delay, or from a
high-trip inverter), trim the latch node capacitance, and raise the limit ratio where the fs crossing still
lets the input pair win.
