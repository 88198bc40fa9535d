Enable edge kicks VBN
=====================

What failed
-----------
In the row bias bench (the reference, one row and the 1 pF bench node on IREF), VBN rose 9.8 mV at the ROW_EN
edge at tt and was still 0.65 mV high 8 us later. A first trim-law bench that enabled the row 2 us before its
reading window read 95 nA at code 8 where the settled value is 80 nA.

Cause
-----
At enable, the eight leg drains step from VSSR up to the cells' LEG voltage and couple through the legs'
gate-drain overlap into VBN. In the first delay stage the sink on VBN sat below its switch, so its drain also
jumped to about 1.3 V at the edge. VBN is held only by the reference diode at 20 nA, whose transconductance is
about 0.6 uS, so the charge drains off with a time constant of microseconds.

Fix
---
The delay sink now sits above its switch, so its drain stays at DELAY and falls slowly while the release time
runs. That takes the step to 6.3 mV at tt (5.7 to 7.5 mV over the corners) and the residue 8 us later to 0.2 mV.
The trim-law bench reads the row enabled from its operating point. The leg part of the step remains, and the
bench's vbn_kick_mv and vbn_residue_mv figures report it. In the macro VBN carries every cell's Mn2 and every row's
legs, which makes the step smaller and its recovery slower, so the read and population benches must show whether
it costs row current within the first microseconds of a read.
