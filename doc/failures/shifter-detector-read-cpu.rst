The detector shifter took most of a read's CPU
==============================================

What failed
-----------

One read of the macro on the extracted tile took about 230 s of CPU at tt, so the population's reads did
not fit CI on a small machine and the reads for the unstable row were left out. A profile of one read
(the read bench's deck at tt, sample 1, extracted tile, one thread, Gear with bypass, 2026-12-23) gave
134 s of transient over 4,156 time points and 31,242 Newton iterations. Two thirds of it fell in the
first 8 us after each enable, at 6 to 13 iterations a point, and most of the rest at each disable and
in the gap after it, which is where the columns move.

Case
----

The same deck run with the transient stopped every 0.5 us and ngspice's `rusage` printed at each stop,
then again with each level shifter replaced by a 2 fF load on its input (not a circuit, a profiling
copy). Without the shifters the read took 36 s of CPU against 139 s, at 2.8 iterations a point against
7.5.

Cause
-----

The shifter of the first cut held its state on one latch node written by two edge detectors, each a
stack of devices biased at a few nanoamperes from a long NMOS chain. While a column crosses the band
over microseconds, those starved nodes sit at high gain, and the solver cuts its step and iterates on
them. The same structure let the two detectors fire in turn on a slow edge
(doc/failures/shifter-slow-ramp-toggle.rst).

Fix
---

The shifter now has the specified form: an LVT NMOS input pair (IN and its 0.4 V inverse) on a
cross-coupled latch XL/XR. The NMOS that turns on draws its current through its side's PMOS diode, a
PMOS mirror copies twice that current into the other node, which no NMOS holds, and a cross-coupled
switch cuts the diode branch once that node is high. The pull-up current therefore follows the input
pair over the corners, no bias branch is needed, and only leakage flows while static (3.8 nA at ff_hot
with the first sizing). Later changes are in doc/failures/shifter-fs-hot-mirror-leakage.rst and
doc/failures/shifter-trip-fs-low-supply.rst.
A monotone IN can write the latch only one way.

Three sizings were tried on scratch copies of the shifter bench (schematic, 2026-12-23) before this one:

- Regular-Vt diodes and mirrors with the output inverter at mid-rail: XL stopped rising at the switch's
  cut-off, below VDDH/2, and the falling delay was 3.8 us at ss_cold.
- LVT diodes and mirrors with a low trip point: 1.1 us falling at ss_cold, but 4.8 us rising at fs, 0 C,
  0.36 V, 1.98 V, where the input inverter's W 0.42 NMOS could not pull INB down against the fast PMOS.
- W 2 in that NMOS: 2.5 us rising there, with the input pair's drain and the output inverter loading XL.

The committed sizes (input pair W 3, L 0.35, switches L 0.15, a W 0.42 output inverter) give 1.16 us
rising and 1.12 us falling at ss_cold, 1.8 us rising at fs, 0 C, 0.36 V, 1.98 V, and one output edge on
10 us and 100 us ramps each way at the five corners and at fs, sf and ss with VDD at 0.36 V (scratch ramp
decks, schematic). The eight shifters alone, driven by a read's column pattern, take 1.0 s of CPU
against 11.2 s for the detector shifters. One read of the macro at tt costs 35.8 s of CPU run alone
(the read bench's tt sample 1 deck, Gear at 500 ns, extracted tile), and 39.6 s against 155.9 s for the
deck before this change with eight runs at once (README, simulation time).
