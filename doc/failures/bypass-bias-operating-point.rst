Device bypass froze the bias loop at ss_cold
============================================

What failed
-----------

With ngspice's ``option bypass = 1`` added to the read bench (Gear, 500 ns maximum step, new shifter),
the read at ss_cold read 50 and 48 bits of 64 (`signoff sim signoff/vilkey.toml read --corner ss_cold
--samples 2`, extracted tile, 2026-12-23). Every cell of row 0 and five of row 2 stayed unsettled near
50 mV, and row 0 drew 0.2 nA from VSSR. The same options at tt had read 64 bits with the word of the
committed bench.

Cause
-----

The operating point before the transient came out with VBP at 0.587 V, where the loop holds it at about
0.2 V at ss_cold, so the cells' PMOS were off. VBP then crept down by about 0.2 mV a microsecond, and the
later rows settled. Bypass reuses a device's last currents while its terminal voltages move less than the
tolerances, which inside the slow, high-gain bias loop stopped the Newton iterations short of the loop's
solution. One ngspice run of a copy of sample 1's deck with Gear at 500 ns and no bypass read 64 bits with
the committed word at 56 s of CPU; with bypass at 200 ns it read 49.

Fix
---

No bench uses bypass. Without it the tt read costs 35.8 s of CPU against 33.3 s with it (copies of the
read bench's tt sample 1 deck, one thread), so it bought little once the shifter was replaced
(doc/failures/shifter-detector-read-cpu.rst). The step bench compares the population's options with the
trapezoidal rule at 50 ns at tt only, so it could not have caught a failure that shows at ss_cold; the
read rows at every corner did.
