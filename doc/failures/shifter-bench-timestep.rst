Coarse time steps gave false delays at ff_hot
=============================================

What failed
-----------
The bench first reported delay_fall of -20 us at ff_hot and sf, and small negative delays that moved by
several nanoseconds from one candidate to the next.

Case
----
benches/shifter.sp with the default trapezoidal integration and a 20 ns print step.

Cause
-----
The 1.8 V nodes flip in nanoseconds at ff_hot. The trapezoidal rule rang on them, so OUT crossed VDDH/2
several times after its real edge, and steps of 5 to 8 ns left the crossings to linear interpolation.

Fix
---
The bench runs with method=gear and a 2 ns maximum step. A run takes about 5 s a corner.
