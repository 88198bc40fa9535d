Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases
came from a later reading of the plan and the specification. This table keeps each case that held, what
was done about it, and the run or row that covers it. Row names are those of ``signoff/vilkey.toml``
and of the locked limits. A case that is not covered yet points at its line in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 22 17

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - No fixed-current LVT PMOS mirror works at every corner
     - LVT PMOS Vsg at 10 nA per square is 0.10 V at ff_hot and 0.43 V at ss_cold, so a PMOS current
       source sized for one end is in triode at the other
     - blocks row_current
     - Every fixed current is set by LVT NMOS on VBN. The row legs return through VSSR.
     - headroom table (doc/headroom.rst), row_current, trim_nominal, row_leg_current
   * - One forced current cannot bias both diodes of the complementary mirror
     - a 10 nA source into Mn1 leaves Mp1 without current
     - blocks ones and supply
     - The forced branch is Mp1 over its row leg, and Mn2 copies the shared line VBN.
     - cell bench, ones, supply
   * - Body feedback cancels if the diodes' bodies follow B
     - A stops about 60 mV from a rail and 12 to 17% of cells miss the 10% band
     - blocks settled
     - Only Mp2 and Mn2 have their bodies on B. Mp1 and the leg keep fixed bodies.
     - cell_margin, settled
   * - A row bias line that starts from off cannot settle in 2 us
     - a 2 to 4 pF row line pulled by 80 nA takes 7 to 16 us at ss_cold
     - blocks settled and dout_valid
     - VBN stays biased between reads, and each row is enabled by 1.8 V switches in series with its legs.
     - read and population benches, dout_valid
   * - One deep n-well across the tile shorts every cell's PMOS well
     - Magic joins n-well to deep n-well, so every B node merges and LVS fails
     - blocks the tile
     - Each cell gets its own deep n-well island (dnwell.3, nwell.7). The tile is not drawn yet.
     - pending: vilkey-tile-layout
   * - From a discharged start the first inverter latches B before A moves
     - with A = B = 0 the inverter drives B high in nanoseconds and near-balanced cells resolve by the start
     - costs margin on ones
     - A and B are shorted through the equalize switch for about 2 us after enable and released by EQ.
     - eq_release, cell_ones_tt, ones
   * - The forward-biased Mn2 drain injects into A at 0.44 V, 70 C
     - 7 nA of drain junction current at A = 0 and B = 0.44 V, 70 C
     - costs margin on settled and flips
     - Every device carries its junction areas. The hold bench at ff_hot only reached the A-high state, because
       every ff_hot sample reads 1 (doc/failures/cell-hold-current.rst).
     - cell_hold (A high only); pending: vilkey:spec:cell_hold
   * - The kit's sf section moves NMOS fast and PMOS slow
     - the shifter's worst case is fs, cold, 0.36 V, 1.98 V, which no CI corner holds
     - costs margin on dout_valid
     - The shifter's limit is biased from an LVT stack on VDD so that it tracks the input pair. The crossing
       still fails (doc/failures/shifter-cold-slow-finish.rst).
     - pending: crossing-runs
   * - The flip bound used the two-sided masking band
     - 5% flips allows 0.158 sigma per comparison, and a 0.06 sigma temperature shift gives 1.2% kept error
     - blocks kept_error
     - Shifts budgeted at 0.15 sigma (supply) and 0.03 sigma (temperature).
     - pending: model
   * - The production procedure accepts a dead or mis-biased part
     - with IREF open every code reads leakage and 64 constant bits pass as a key
     - minor
     - The procedure must refuse a chosen current outside 80 nA within 10% and a non-monotonic code sweep.
     - pending: production-procedure
   * - CI needs about twice the CPU that the plan budgeted
     - 220 reads, 1,900 devices and 12 s of model loading a run
     - blocks CI on 2 cores
     - One ngspice process a population run, sources changed with alter (no reset), the trim search from the
       operating point. A read still takes about 150 s on one thread against the 30 s budget (README).
     - pending: vilkey-read-cpu
   * - No Mp1 width works at both ss_cold and ff_hot, and a constant word passes every row
     - Mp1 sized for 0.14 V of leg headroom at ss_cold runs at Vsd = 1 to 3 mV at ff_hot and fs, so Mp2
       sources several times its share and every bit reads 1. The cell bench reads 100% ones at ss_cold,
       ff_hot, sf and fs over 20 samples.
     - blocks ones at every corner
     - Open. The ones fraction is now gated at every corner by the row ones_every_corner. A fix needs the
       PMOS gates driven from a line that can rise above VDD, which changes the architecture.
     - ones_every_corner, cell_ones_corners; pending: vilkey:spec:ones_every_corner
   * - Each bit compares Mn2 with a leg outside the cell, in another well
     - well proximity and gradients shift every Mn2 against its leg the same way, which neither the kit's
       mismatch models nor extraction show
     - costs margin on ones in silicon
     - Not built yet. The tile must place each leg inside its cell beside Mn2, in an identical isolated
       p-well, and give Mp1 an n-well that matches Mp2's.
     - pending: vilkey-tile-layout
   * - The first reads after power-up come before VBN has charged
     - about 4 pF on VBN charged by 20 nA takes tens of microseconds, so row 0 can be read with its legs off
     - costs a wrong key at power-up
     - Not built yet. A minimum wait from stable VDD, IREF and TRIM to the first ROW_EN needs a slow-corner
       bench that starts VBN at 0 V.
     - pending: power-up-wait
   * - A stale DOUT can count as valid
     - DOUT holds the previous row, so a shifter that cannot switch can pass dout_valid
     - blocks dout_valid
     - dout_valid_us is the latest time after enable at which a settled cell's DOUT reaches and keeps its
       value, and the read fails when any settled cell's DOUT is wrong 20 us after enable.
     - tests/test_readout.py, dout_valid
   * - Idle cells drew 690 nA from VDD (found here)
     - Mp2 of every disabled cell, with its n-well B at 0 V and its gate near VDD, leaked about 15 nA
     - blocked supply
     - A header on Mp2's source, off while ENB is high (doc/failures/idle-output-branch.rst).
     - supply
   * - Row decisions depend on integration accuracy (found here)
     - the same macro and seed gave different words with 200 ns and 10 ns maximum steps, because the cells
       decide within tens of nanoseconds of an EQ edge that falls between breakpoints
     - blocked flips and ones
     - Every macro bench includes a breakpoint guard around each release (doc/failures/numerical-decision.rst).
       It agreed with a tight reference run in 79 of 80 bits at tt and 80 of 80 at ss_cold in a row deck.
     - read, population
   * - A column could not fall after the equalize phase (found here)
     - a cell that settled to 0 left DOUT high, because its L = 0.15 LVT pull-down gave 4 nA against the
       leakage of seven disabled outputs
     - blocked dout_valid
     - The pull-down is W = 1, L = 0.5 (doc/failures/column-pull-down.rst).
     - read_tt, dout_valid
