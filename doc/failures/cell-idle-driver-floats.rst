Idle column drivers left the macro without an operating point
=============================================================

What failed
-----------

With the first symmetric cell the operating point of the whole macro did not converge by gmin stepping at
ff_hot, and at tt it fell through to ngspice's transient start. The population bench's trim search then spent
over ten minutes of CPU on one code at ff, 27 C, 0.40 V. The row bench with eight cells converged, so the
block bench did not show it.

Cause
-----

In a disabled cell the tristate pull-up is a stack of three LVT PMOS (enable switch at VDD, two devices on YA)
and all three are off, so the two nodes inside the stack sit between off devices, and each column joins eight
such stacks. Removing the pull-up stack from a copy of the read deck at ff_hot let true gmin stepping converge
in 5 s of analysis, where the full deck needed 31 s of source stepping or failed. Node sets on those nodes did
not help.

Fix
---

An nfet_01v8 (W 0.42, L 0.15, gate ENB) holds the top of the stack at 0 V in a disabled cell. The operating
point at ff_hot then converges by true gmin stepping in about 4 s. A first try held the middle of the stack
instead, which left a single off device between a high column and ground in every idle cell: the rail
current at tt rose to 180 to 290 nA a row in the settled part of the read. With the keeper at the top the
leak path still crosses two off devices, and the settled rail current is 131 to 170 nA a row (read bench,
tt, two samples, schematic).
