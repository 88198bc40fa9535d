A static bias alone cannot both limit and pull up
=================================================

What failed
-----------
With the cross-coupled pair pulled up only through the current limit, the rising node took 2.6 us at tt
and never crossed at ss_cold.

Case
----
Limit biased by a pfet_01v8 diode over an LVT NMOS stack with its gates on VDD, limit equal to a few times
the bias current, all five corners.

Cause
-----
The same limit device opposes the input pair on one node and pulls up the other node. The bias stack tracks
the input pair, but its current moves by a factor of about 110 between ss_cold and ff_hot (LVT NMOS at
Vgs = VDD). Holding it below 5 nA at ff_hot leaves about 0.05 nA at ss_cold, which charges a 5 fF node by
0.9 V in tens of microseconds.

Fix
---
Each node got a boost path: an LVT NMOS on the input (IN for Y, INB for X) draws current through a pfet_01v8
diode, and a 4x mirror pulls the node up. An NMOS switch in series, driven by the node's own inverter,
cuts the path once the node has passed the inverter's trip point, so the boost draws nothing while static.
The first version placed a PMOS switch above the diode, which left the mirror gate at VSS while static and
held the low node against the input pair. The switch now sits between the diode and the input device.
