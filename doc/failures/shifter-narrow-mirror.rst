Narrow PMOS mirror gives a quarter of its ratio
===============================================

What failed
-----------
A limit device drawn 1.68/2 beside a 0.42/2 diode passed 0.09 nA where 1.1 nA was expected, and the
latch node stopped at 0.96 V at fs.

Case
----
fs, 27 C, pfet_01v8 at about 0.6 V of Vsg.

Cause
-----
The 0.42 um device falls in a different width bin with a lower threshold, so width alone does not set the
ratio in weak inversion.

Fix
---
The limit on each side is four repeated 0.42/2 units, the same geometry as the diode.
