Bit decided by the simulator's step, not by mismatch
====================================================

What failed
-----------

With ngspice's default options a macro read gives a different row than the same seed with tight options
(reltol = 1e-5, abstol = 1e-15, gear, 2 ns steps). A row deck (reference, one row bias mirror, eight cells,
``tran 200n`` with KLU as in the read bench) agreed with the tight run in 61 of 80 bits over 10 seeds at tt and
57 of 80 at ss_cold. Gear at 200 ns steps still gave 73 of 80, and a 20 ns maximum step gave 34 of 40.

The case
--------

benches/cell.sp does not show it. Its EQ edge is a PWL corner, so the simulator puts a breakpoint there and takes
small steps through the release, and all 20 samples at tt agree even with a 200 ns maximum step. When EQ comes from a
1.8 V inverter driven by a slow ramp, so that the edge falls between breakpoints as it does in the macro, 2 of 20
samples flip at tt with a 200 ns maximum step.

Cause
-----

The crowbar current of the first inverter is not the cause in the cell bench. At tt the equalized node draws about
2 nA through the inverter, and the pair's imbalance at that node is 0.04 nA on average with a sigma of 1.2 nA over
20 samples (Mp2 carries 3.9 nA there). At ss_cold the sigma is 0.06 nA and A has not reached its equalized point
when EQ falls (189 mV, sigma 32 mV).

The latch regenerates in tens of nanoseconds, while the macro steps 200 ns across a release edge that the step
control does not see. An implicit step much longer than the regeneration time lands on either side of the
metastable point. The trapezoidal rule adds to this. With A and B shorted, the device charge currents at the
equalized node alternate in sign from step to step and do not decay (about 0.3 nA in the drawn cell and 18 nA with
a ten-unit pair, both at 10 ns steps), and at the release this stored current acts as a kick on A.

Fix
---

We kept the cell and made the benches resolve the decision. Every bench that reads the macro includes
``benches/step_guard.sp``, which puts a breakpoint every 5 ns for 2 us from 1.6 us after each enable edge,
so the solver cannot step across a release (EQ falls 1.9 to 2.5 us after the edge). In the row deck with
default options it then agreed with the tight run in 79 of 80 bits at tt and 80 of 80 at ss_cold (10 seeds
each). A window of 1.2 us from 1.7 us gave 76 of 80 at tt, so the equalize phase before the release needs the
short steps too. Breakpoints every 10 ns gave 74 of
80, and a PULSE source with the same spacing gave 73 of 80, so the 5 ns PWL is what the benches use. A
maximum step of 20 ns everywhere, or reltol = 1e-4, cost more and agreed less.

Attempts to slow the decision in the cell itself, which would not need the guard:

- 100 fF MIM capacitors on A and on B, other sizes as drawn, agree in 79 of 80 bits at tt and 80 of 80 at ss_cold,
  and the single cell agrees in 20 of 20 at both. Settling then takes 17 us at tt and 19 us at ss_cold, because
  A is charged by the 1 nA pair alone, and at ss_cold the equalized point is not reached in 2 us.
- A capacitor on B alone settles in time but agrees in only 73 to 74 of 80.
- A larger output pair (five or ten units of Mp1, Mn2 scaled with it) makes the nodes faster and agreement worse
  (46 to 52 of 80 at ten units).
- A capacitor between A and B leaves equalization untouched but agrees in 68 to 70 of 80.

The single-cell bench does not show the failure, because its EQ edge is itself a breakpoint.
