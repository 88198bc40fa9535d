Near-balanced cells settle late at ss_cold
==========================================

What failed
-----------

With the starting sizes the slowest of 160 cells at ss_cold settled 18 to 20 us after enable, against 13 us.

Cause
-----

A cell grows its imbalance as exp(t/tau), with tau the node capacitance over the net body transconductance
at balance. At ss_cold tau was 2.0 to 2.2 us, because each node carries about 33 fF of deep n-well island
and the halves run at about 4.5 nA. The slowest of 160 cells can be expected to start from about a hundredth
of the typical offset, which costs about 5 tau more than a typical cell.

Fix
---

The larger halves (see cell-high-node-junctions.rst) and the header fix bring tau at ss_cold to 1.44 us, and
the slowest of 160 cells now settles within 10.8 us at every corner. Spending more current on the halves
gives little more, because the PMOS must grow with the NMOS to keep VBP up and its capacitance grows with it.
