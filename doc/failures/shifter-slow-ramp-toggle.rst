A slow input ramp makes the two writes alternate
================================================

What failed
-----------
With IN ramped from 0 to VDD in 10 us (0.04 V/us at tt), OUT made one extra pulse on the rising ramp at tt,
six at ff_hot and seven at fs. With a 100 us ramp it made 3 at tt, 42 at ff_hot and 62 at fs, and IN held
inside the band keeps X toggling. ss_cold and sf gave one clean edge each way. The bench's own edges are
clean at every corner, but with the cell's present driver at fs, 0 C, 0.36 V the rising edge is followed by
one pulse, because INB falls slowly there.

Case
----
A scratch deck with IN driven through 100 kOhm and 30 fF by a slow triangle, schematic netlist.

Cause
-----
The two edges are detected against different references. MNRD fires when IN is a few thermal voltages
below VDD relative to its keeper, but the 0.4 V inverter only lets INB fall at its trip point, which is
higher at tt, ff_hot and fs. Between the two, a down-write arms TU while INB is still high, MNFU fires at
once and writes X high again.

Next step
---------
Tried without success: a rising detector driven from INB (source on INB, or a second 0.4 V inverter, alone
or in series with MNRD), which narrows the band but takes 2.1 to 4.1 us on the rising edge at ss_cold, a
stronger TD keeper, which fires at 0.98 VDD at ss_cold before it clears ff_hot, a hysteresis pull-down on
INB, and a block of TU while HD is high. A lock of TU that releases only after INB has gone low is the next
candidate. It must not let a falling ramp stop with X low, which it would at fs.

Fix
---

The detector shifter was replaced on 2026-12-23 by a cross-coupled latch written by an LVT input pair
(doc/failures/shifter-detector-read-cpu.rst), in which a monotone input can write the state only one way.
On scratch decks with IN driven by a 10 us and a 100 us ramp each way (schematic), it gave one output edge
at the five corners and at fs, sf and ss with VDD at 0.36 V. The shifter_ramp bench now drives these four
ramps through 1 kOhm onto a column of idle drivers, and its rows hold each ramp to one OUT crossing of
VDDH/2 at every corner.
