The slowest extracted cell settles at the limit at ss_cold
=========================================================

What failed
-----------

After the two fixes of the extracted cell (cell-extracted-ff-hot-sag.rst, cell-extracted-column-lag.rst),
``signoff sim signoff/vilkey.toml cell --corner ss_cold`` (extracted cell, ngspice's default trapezoidal
rule, 2026-12-23) gave cell_settle 13.5 us in sample 15 against 13 us. In that sample cell 0's difference
A - B stayed between -2 and -4 mV from 1 to 5 us after enable, while VBP came back from the enable step
and the pair's common mode rose from 0.16 to 0.18 V; it then grew by about 1.8 times a microsecond.

Cause
-----

A near-balanced cell grows its difference as exp(t/tau), with tau about 1.3 to 1.4 us at ss_cold, so the
slowest of 160 cells is set by the smallest starting offset, and a small change anywhere (the solver, a
coupling) moves that one figure by a microsecond either way. On 80 seeds of the sample deck (640 cells,
trapezoidal rule, copies of the run's decks) the mean was 5.12 us, the 99th percentile 9.86 us, two cells
took over 12 us and one over 13 us (13.5 us, seed 15).

Two couplings at the enable edge were seen in sample 15's deck (bench of one row of eight cells):

- VBP steps down by about 30 mV as ENB falls, through 3.47 fF of wire between ENB and VBP in each
  extracted cell, and the bias loop then carries it 11 to 12 mV above its final value, to which it returns
  over about 10 us. In the macro the line also carries the other rows' gates, so the step is smaller there.
- The bias loop's VDD/2 node HALF moves by +4 and then -6 mV through the input pair's tail, and returns
  over about 5 us.

Attempts
--------

All on copies of the run's decks, 2026-12-23:

1. 0.45 pF MIM capacitors from HALF to VSS and to VDD. HALF held still and VBP came back within about
   5 us; the 20 samples gave 11.83 us at most, but the 80 seeds still had one cell over 13 us (14.16 us),
   and the pbias bench's start-up at ss_cold did not settle within its 300 us run (bias_startup 150 us),
   because the divider's 38 pA must then charge 0.9 pF. Dropped.
2. The ENB to VBP wire capacitance taken out of the extracted netlist, as a shield between them would do:
   the 20 samples gave 12.62 us; the 80 seeds a mean of 5.65 us (slower: the step had sped up the common
   mode), none over 13 us and two over 12 us. Not drawn.
3. Output inverter W 6 or W 8 instead of W 10: the 80 seeds gave 13.22 and 14.02 us at most, and column lags
   of up to 2.32 and 2.06 us against 2 us. Dropped.

Fix
---

None in the circuit. The cell bench now runs gear (``.options method=gear``), because under the trapezoidal
rule the row's I(VDD) alternated by about 1.5 uA and the discharged nodes by 0.8 mV on each 200 ns step
(plotted at ff_hot sample 9 and ss_cold sample 15); gear does not ring there. Every row of the bench stays
met at the five corners; the slowest cell's figures moved, as they do with any small change (cell_settle at
tt from 10.18 to 11.72 us). With gear ``signoff sim`` gave cell_settle 12.87 us at ss_cold (sample 15),
and the 80 seeds a mean of 5.10 us, a 99th percentile of 9.66 us, 12.87 us at most, none over 13 us and two
over 12 us. The row is met on its 20 samples with 0.13 us to spare; the tail is the same as before, so a
larger sample would likely miss it. Open: signoff/pending, cell-settle-tail-ss-cold.
