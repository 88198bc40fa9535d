A fast reset of the down-write held X at mid-rail
=================================================

What failed
-----------
At ff_hot the shifter stopped with X at 0.77 V, Y at 0.75 V and HD at 0.71 V after the rising edge, and drew
28 uA from VDDH.

Case
----
A version in which HD, the gate of the down-write MNW, was pulled low by an NMOS on Y.

Cause
-----
X falling raised Y, Y pulled HD down, and HD falling turned MNW off and reopened the high hold of X. That is
negative feedback around the latch, and with the limited low hold it found a stable midpoint before the
latch could regenerate.

Fix
---
HD is released only through MNH, an LVT NMOS on VDD of about 1 us at ss_cold, and TD is reset from Z. The
down-write stays on until the latch has flipped and its own holds take over.
