The input inverter trips early at the fast-PMOS corners
=======================================================

What failed
-----------
At ff_hot OUT fell a few nanoseconds before IN reached VDD/2, so delay_fall came out between -3 ns and 0,
against a floor of 0. With a column driver that can pull low at fs (data PMOS at L 0.75), OUT fell 0.54 us
before IN reached VDD/2 at fs, 27 C and 0.24 us before at fs, 0 C, 0.44 V.

Case
----
benches/shifter.sp at ff_hot, and a scratch copy of the bench with the driver's data PMOS at L 0.75 at fs.

Cause
-----
The falling edge is detected by the 0.4 V inverter, whose trip point follows the LVT PMOS against the LVT
NMOS: about 0.45 VDD at sf, 0.63 at ss_cold, 0.69 at tt, 0.74 at ff_hot and 0.83 to 0.93 at fs. When the
column falls slowly, the lead before VDD/2 is larger than the rest of the shifter's delay.

Fix
---
A slow 1.8 V stage (MDP, MDN and 34 fF) before the output buffer adds about 50 ns at ff_hot, so delay_fall
is now 45 ns at ff_hot. With the cell's present driver in a scratch copy of the bench it is 41 ns at fs,
27 C, but -0.62 us at fs, 0 C, 0.36 V. That case is not fixed. A falling detector that does not depend on
the PMOS (an NMOS with its source on IN) trips late at every corner, but it is too slow at ss_cold with the
bench's column.
