High node sags under the other half's junctions at ff_hot
=========================================================

What failed
-----------

With the starting sizes (PMOS W 10, L 0.35, nf 2 and NMOS W 1, L 2 in each half) the row bench at ff_hot left
some cells with their high node 45 to 49 mV below VDD 20 us after enable, outside the 44 mV band, and the
high node of the cell under test held only 0.3 to 3.5 nA against the ramp. A DC run of a settled cell with the
high node at the band edge (0.396 V) gave 1.0 nA of margin at ff_hot and none at fs, 70 C, 0.44 V.

Cause
-----

The high node is the p-well of the other half's NMOS. Its drain and source junctions are forward-biased by
nearly the whole supply and draw 6.9 nA there, and the other half's NMOS channel adds 2.6 nA. The high half's
PMOS supplies only 9.8 nA with 40 mV across it, because the L 0.35 device loses much of its current to DIBL
at so small a drain voltage. The same DC run with L 0.5 (VBP set by the replica as before) gives 4.7 nA more
margin.

Fix
---

The NMOS is now W 2 in four 0.5 um fingers. It carries twice the current of the W 1 device, while its
junctions draw only 29% more at ff_hot. The PMOS is W 20, nf 4, so VBP still sits near 0.11 V at sf, 0 C,
0.36 V. The DC margin at the band edge is now 6.8 nA at ff_hot and 4.9 nA at fs, 70 C, 0.44 V, and the
bench's high-node hold at ff_hot is at least 6.6 nA over 20 samples. A PMOS of L 0.4 or 0.5 holds better
still, but it needs VBP of 0.04 to 0.06 V at sf, 0 C, 0.36 V.
