Column driver leaks at the fast-PMOS corners and rises late at ss_cold
======================================================================

What failed
-----------

With the column driver copied from the shifter bench's stand-in (pull-down nfet_01v8_lvt W 1, L 0.5,
pull-up two pfet_01v8_lvt W 1, L 0.35) the columns of cells that read 0 stayed at 0.3 to 0.38 V at fs,
and a full copy of the driver as the dummy load drew about 100 nA a cell at ff_hot. After widening the
pull-down, the columns of cells that read 1 still reached their rail 3 to 8 us after the cell at ss_cold.

Cause
-----

An LVT PMOS of L 0.35 with its gate at VDD leaks 56 nA/um at fs and 92 nA/um at ff_hot, more than the LVT
NMOS pull-down carries at fs (10.5 nA/um). The dummy copy had the same leaking path to ground. At ss_cold the
ENB switch sat between the pull-up and the column, so its source was the inner node and it saw about 0.25 V
of Vsg, and the inverter's NMOS (W 1) charged about 30 fF of driver gates at under 2 nA.

Fix
---

The ENB switch now sits at VDD, the YA pull-up is two stacked W 3, L 0.35 devices, which leak at fs less than
half as much as one device of the same strength, and the pull-down is W 8, L 0.5. The output inverter is
NMOS W 6, L 0.5 with PMOS W 0.84, L 0.5, which puts its trip point near mid-supply at ss_cold. The dummy load
on B is the gates alone (drains and sources on their rails), so it draws no current. The latest column at
ss_cold is now 1.79 us after its cell over 20 samples, and zero columns hold within 10% at the five corners.
