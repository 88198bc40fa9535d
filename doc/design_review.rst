Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases
came from a later reading of the plan and the specification. The first cut was then built, read at every
corner, and its failures led to a second revision of the plan, which a fresh reviewer read with the
specification. These tables keep each case that held, what was done about it, and the run or row that
covers it. Row names are those of ``signoff/vilkey.toml`` and of the locked limits. A case that is not
covered yet points at its line in ``signoff/pending``.

First round: the first cut
--------------------------

This table is kept as it stood when the cell was replaced, because it explains the first cut's sizes and
failures. Where the second revision removed the circuit that a fix lived in (the per-cell PMOS diode, the
row legs, the equalize switch and its release delay, the step guard), the second table says what replaced it.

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
     - Each cell gets its own deep n-well island (dnwell.3, nwell.7). Since then: each half of the
       revised cell has its own island, and the drawn tile passes (see Layout cases).
     - drc and lvs of signoff/vilkey_tile.toml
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
       p-well, and give Mp1 an n-well that matches Mp2's. Since then: resolved by the symmetric cell of
       the second revision, which has no leg (see Layout cases).
     - drc and lvs of signoff/vilkey_tile.toml, tile_settled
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

Second round: the symmetric cell
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 22 17

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A per-cell PMOS diode cannot copy its leg at the fast-PMOS corners
     - the first cut's Mp1 ran at Vsd = 0.006 V at fs, 70 C and 0.36 V at sf, 0 C, and 93.6 to 100% of bits
       read 1 at ss_cold, ff_hot, sf and fs
     - blocks flips
     - Two identical body-coupled halves, so process, supply and temperature reach both nodes alike. No per-cell
       reference branch.
     - ones_every_corner, flips, cell_ones_corners
   * - A release point set by an inverter's threshold does not track the pair's balance
     - at sf the first inverter's threshold sat 50 to 70 mV below the balance point
     - blocks ones at skewed corners
     - No equalize switch and no threshold. Both nodes start at 0 V and the pair decides as the row's NMOS gate
       line rises.
     - ones_every_corner
   * - No fixed PMOS gate voltage biases the halves at every corner
     - 5 nA per half needed VBP from 0.009 V to 0.55 V
     - blocks settled
     - VBP from vilkey_pbias, whose VDDH amplifier holds a replica of four halves at VDD/2. The PMOS is
       W 20, L 0.35, nf 4, which keeps the floor at 0.108 V at sf, 0 C, 0.36 V (lowest of five mismatch
       samples, pbias bench in ``signoff sim``, schematic).
     - bias_stability, bias_startup, pbias_vbp_floor (sf, 0 C, 0.36 V under mismatch), pbias_regulation
   * - The PMOS bodies alone do not saturate the pair
     - 14 of 40 cells missed the 10% band at tt with the NMOS bodies at 0 V
     - blocks settled
     - Both bodies of each half are driven from the other node.
     - settled, cell_margin
   * - The NMOS bodies forward-bias the kit's n+ junctions at 0.44 V, 70 C
     - about 7 nA per minimum junction, which would have added about 100 nA to a row returned through VSSR
     - blocks row_current at ff_hot
     - The cells' NMOS return through VSS, and the row current is the current of the row's own diode. The holding
       current of both states is a row of the cell bench.
     - row_current, cell_hold
   * - A decision made at an edge follows the solver
     - the first cut's word changed between 200 ns and 10 ns maximum steps, and the 5 ns step guard made a read
       take about 190 s
     - blocks CI time
     - The pair decides during the rise of the row's gate line, and both nodes see identical reset switches.
       The step guard is gone.
     - read_step (the word at 200 ns and 50 ns maximum steps in CI, and at 20 ns in a run here), read time in the README
   * - The ss_cold output path misses 20 us
     - a settled zero's DOUT was still wrong 20 us after enable, and the shifter took 4.2 us
     - blocks read_corners and dout_valid
     - The column is driven from a rail-to-rail inverter through a tristate stage, and the shifter was resized
       for ss_cold and for the fs, 0 C, 0.36 V, 1.98 V crossing.
     - read_corners, dout_valid, shifter_delay_rise, shifter_delay_fall, crossing runs
   * - Bodies driven straight from the opposite node leak through VSSR
     - a settled cell at ff_hot returns about 35 nA, so a row carried by its cells returns about 280 nA
     - blocks row_current
     - The row current is taken at the row's mirror input. An 80 nA feed from VDDH enters the enabled row's LVT
       diode, which returns through VSSR and sets the row's NMOS gate line, and the cells return through VSS.
     - row_current, row_copy, idle_leakage
   * - The row current carries the PMOS mismatch
     - a row of eight settled cells sums eight NMOS and eight PMOS currents, 4.7% a row at 1 sigma
     - blocks row_current
     - The cells' mismatch leaves the row current. Every row takes the one FEED of vilkey_pbias, so rows differ
       only by leakage, and the feed's own error is trimmed.
     - row_current over 20 macros, trim rows
   * - The flip budget had no room for the sampling spread
     - 4.9% planned against 5%, with 0.6 points of binomial spread over 1,280 bits
     - costs margin on flips
     - Flips are aimed at 3.5% or less by the symmetric cell. The population's figure is reported as measured.
     - flips
   * - The VBP floor leaves no room for the replica's mismatch
     - VBP was 9 mV at sf, 0 C, 0.36 V with a replica of one half
     - costs margin on settled at sf cold
     - Four replica halves and a wider, shorter PMOS. Five samples at sf, 0 C, 0.36 V gave VBP of 0.108 to
       0.122 V (pbias bench in ``signoff sim``, schematic).
     - pbias_vbp_floor
   * - A population run per corner would overrun CI (partly wrong)
     - a corner's 20 macros taken as one process
     - minor
     - Each sample is one ngspice process, and the trim search walks from code 8, one operating point a code.
       A read still takes about 190 s of CPU, so the population reads only each corner and its 0.40 V, 27 C
       point, and the 0.36 and 0.44 V reads at typical that the unstable stretch row needs are left out.
     - read time and CI time in the README; pending: vilkey-read-cpu, unstable-not-read
   * - The feed followed VDDH through the sinks' drain (found here)
     - without a cascode the row current moved by -7.2% from ss, 27 C, 0.40 V to ss_cold and by +7.0% from ff to
       ff_hot, which the trim at 0.40 V, 27 C cannot take out
     - blocks row_current
     - LVT cascode on the sinks, biased from the replica row diode (doc/failures/pbias-sink-follows-vddh.rst).
     - pbias_feed, pbias_feed_trim_point, row_current
   * - The feed cascode has a dead state (found here)
     - with the supplies just on no copy conducts and the cascode stays off
     - blocks bias_startup
     - Start-up device from the PMOS gate line to the sinks' drain (doc/failures/pbias-cascode-start-up.rst).
     - bias_startup
   * - The VDD/2 divider was too slow at ss_cold (found here)
     - 5.5 pA in a W 1, L 3 divider, 178 us of start-up against 150 us
     - blocks bias_startup
     - Short, wide divider devices (doc/failures/pbias-divider-slow-cold.rst).
     - bias_startup
   * - An idle FEED kicked the bias at every enable (found here)
     - 26 fC into the row line and 2.6 to 3.3 mV on VBP as the row's cells decide
     - costs margin on ones and flips
     - Two stacked diodes clamp an idle FEED near 1.1 V (doc/failures/pbias-idle-feed-kick.rst).
     - pbias_feed_dump, pbias_enable_kick
   * - The high node sagged under the other half's junctions at ff_hot (found here)
     - with NMOS W 1 the high node held only 0.3 to 3.5 nA within its band
     - blocks settled at ff_hot
     - NMOS W 2 in four narrow fingers and PMOS W 20, nf 4 (doc/failures/cell-high-node-junctions.rst); on
       the extracted cell the NMOS became one W 1 device of two fingers with a W 16 row diode
       (doc/failures/cell-extracted-ff-hot-sag.rst).
     - cell_hold, cell_margin at ff_hot
   * - A narrow header moved the cell off the replica's balance (found here)
     - a W 1 header dropped 14 mV at ss_cold, so the cell balanced at 150 mV against the replica's 180 mV
     - costs margin on ones and settling
     - Header W 6, and the replica carries one header copy for every two halves
       (doc/failures/cell-header-drop.rst).
     - cell_ones, cell_settle, pbias_regulation
   * - Near-balanced cells settled late at ss_cold (found here)
     - the slowest of 160 cells took 18 to 20 us
     - blocks settled
     - The larger halves bring the time constant to 1.44 us (doc/failures/cell-slow-decision.rst). On the
       extracted cell the slowest of 160 cells takes 12.87 us at ss_cold against 13, and 2 of 640 cells on
       80 seeds took over 12 us (doc/failures/cell-settle-tail-ss-cold.rst).
     - cell_settle, settled; pending: cell-settle-tail-ss-cold
   * - The column driver leaked at the fast-PMOS corners (found here)
     - a zero column could not fall at fs, and rising columns were 3 to 8 us late at ss_cold
     - blocks dout_valid
     - Stacked pull-up with the enable switch at VDD, W 8 pull-down (doc/failures/cell-column-driver.rst). At
       fs, 0.36 V the zero column still floats up (doc/failures/cell-column-low-fs-low-supply.rst).
     - cell_column, cell_column_lag, crossing runs; pending: crossing-fs-low-supply
   * - Floating nodes of idle column drivers stalled the macro's operating point (found here)
     - at ff the population bench spent over ten minutes on one operating point
     - blocks CI time
     - A keeper holds the top of each idle pull-up stack at 0 V (doc/failures/cell-idle-driver-floats.rst).
     - CI time in the README
   * - The shifter's falling delay followed the column's slope at ss_cold (found here)
     - 4.6 us against 2 us
     - blocks shifter_delay_fall
     - Input devices with their wells on the input, smallest input devices
       (doc/failures/shifter-cold-fall-slope.rst).
     - shifter_delay_fall, shifter_delay_rise
   * - The shifter's input inverter trips early at the fast-PMOS corners (found here)
     - the falling delay is negative at fs, 0 C, 0.36 V
     - costs margin on dout_valid at a crossing
     - A slow 1.8 V stage before the output buffer covers the five corners
       (doc/failures/shifter-trip-skew.rst). The fs, 0 C, 0.36 V case is open.
     - shifter rows; pending: crossing-fs-low-supply
   * - A slow ramp at the shifter's input makes its writes alternate (found here)
     - a 10 us input ramp gives one extra output pulse at tt and six at ff_hot
     - costs margin on dout_valid
     - Open (doc/failures/shifter-slow-ramp-toggle.rst). In the macro the column follows its cell's tristate
       stage, whose input is a rail-to-rail inverter, and the read bench finds every DOUT valid at every corner.
     - read_corners, dout_valid; pending: shifter-slow-ramp

Layout cases
------------

The drawn tile (layout/vilkey_cell.tcl, layout/vilkey_tile.tcl, layout/vilkey_rowbias.tcl). The runs are
`signoff run signoff/vilkey_tile.toml` on 2026-12-22 (drc, lvs, pex, tile_settled at five corners with
10 samples each, the layout fault) and `signoff sim signoff/vilkey.toml BENCH --corner tt` runs of the
same day on the extracted tile and cell; after the cell's NMOS and inverter were redrawn, `signoff run
signoff/vilkey_tile.toml --only drc,lvs`, the tile bench at five corners (10 samples each) and the cell
bench at five corners (20 samples each) on 2026-12-23. CI runs both configurations at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 22 17

   * - Case
     - Why it matters
     - Effect
     - What was done
     - Covered by
   * - Each bit compares Mn2 with a leg outside the cell (first round)
     - a gradient or well proximity shifts every bit the same way
     - costs margin on ones in silicon
     - The second revision has no leg: each bit compares half A with half B of one cell. The cell is drawn
       mirror-symmetric about its centre line (every x of half B is half A's mirrored, proc ``half_devices``),
       each half's PMOS and NMOS share that half's island, and the tile mirrors odd columns and flips odd
       rows, so a gradient across the tile reaches A and B alike. Half A alone carries the column's
       tristate switch, keeper and stack switch, which touch none of A, B and their inverters' outputs,
       and B carries matching dummy loads. In the reduced extraction the wire capacitance on A and on B
       of each of four cells read is 32.24 to 32.25 fF against 32.34 to 32.35 fF (0.3%). Well proximity
       is in no model or extraction here.
     - drc, lvs, tile_settled; ones and settled on the extracted tile in CI
   * - Islands and n-wells of neighbouring cells
     - mirrored cells put two islands face to face
     - blocks the tile
     - Islands keep 3.15 um from the cell's side edges (6.3 um across an edge, dnwell.3) and the VDD n-well
       starts 4.55 um above them (nwell.7).
     - drc; the layout fault tile_pitch (islands 6.1 um apart) is caught by drc
   * - Junction areas of the body-driven halves
     - the forward-biased junctions set the high node's holding current at ff_hot
     - costs margin on settled at ff_hot
     - The PMOS drain and source areas and perimeters in the reduced extraction equal the schematic's
       (2.9 and 4.35 um2). Each NMOS is one W 1, L 2 device of two fingers sharing its drain on the half's
       node: 0.145 um2 there and 0.29 um2 on VSS, as in the schematic (read in
       build/layout/vilkey_tile_merged.spice, 2026-12-23). The first drawing's two 2-finger devices put
       0.58 um2 on VSS and the high node sagged at ff_hot (doc/failures/cell-extracted-ff-hot-sag.rst).
     - cell_hold and cell_margin on the extracted cell: 7.4 nA and 7.39% at ff_hot, sample 9 (signoff sim,
       2026-12-23); tile_settled at ff_hot
   * - Dummy ring and its wells
     - an unterminated edge cell sees other neighbours than an inner one, and a floating well drifts
     - costs margin on ones at the tile's edge
     - A ring of dummy cells with the same wells and devices, all shorted, which LVS drops. The ring's outer
       VDD rails floated in the first drawing and now join the VDD strap
       (doc/failures/tile-ring-floating-vdd.rst).
     - lvs; layout/merge_fingers.py refuses a net that no device reaches
   * - Substrate taps of flipped neighbours
     - two cells' tap rows meet on every shared bottom edge
     - blocks the tile
     - The tap's contacts keep 0.1 um from the edge and its li runs the cell's full width
       (doc/failures/tile-edge-tap-contacts.rst).
     - drc
   * - The tile bench stands in for the undrawn bias blocks
     - only the tile and the row bias mirror are drawn, so the bench fed each row 80 nA from a kit PMOS
       mirror and held VBP with an ideal amplifier around a replica of four halves
     - the specification allows no ideal amplifier or source between the IP's blocks
     - Replaced: the tile bench now runs the schematic reference and PMOS bias blocks on 20 nA through the
       bench's source impedance at trim code 8, their one FEED switched into each row by its row bias
       mirror. tile_settled is 100% at every corner on 10 samples (2026-12-23); signoff holds the item open
       while those blocks are undrawn.
     - tile_settled; pending: vilkey_tile:spec:tile_settled
   * - Wire capacitance on the column driver's path (found here)
     - the extracted cell carries about 8 fF on ya and 6.5 fF on COL that the schematic did not
     - blocks cell_column_lag at ss_cold
     - Output inverter W 10 (doc/failures/cell-extracted-column-lag.rst): lag 1.82 us at most at ss_cold.
     - cell_column_lag, cell_column
   * - ENB runs beside VBP in the cell (found here)
     - 3.47 fF from ENB to VBP in each cell steps VBP down by about 30 mV at enable in the row bench
     - costs settling of near-balanced cells
     - Open: taking the capacitance out of the netlist did not shorten the slowest cell on 80 seeds
       (doc/failures/cell-settle-tail-ss-cold.rst).
     - cell_settle; pending: cell-settle-tail-ss-cold
   * - A rebuild painted the new tile over the previous build's (found here)
     - Magic loads a tile .mag left in the build folder
     - false DRC errors on a designer's rebuild; none in a clean clone
     - The tile script deletes the old tile and dummy first (doc/failures/tile-stale-mag-rebuild.rst).
     - drc


Read time and the output path
-----------------------------

A review of commit 60a023c measured the read's CPU and its waveforms. The runs named below are of
2026-12-23 on the extracted tile unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 22 17

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A read costs too much CPU for the unstable row and for a 2-core machine
     - about 230 s of CPU a read at tt; the population's 140 reads took most of CI, and the 40 reads of the
       unstable row were left out
     - blocks model_agreement_pp and CI on 2 cores
     - A profile put about three quarters of a read's CPU in the eight detector shifters
       (doc/failures/shifter-detector-read-cpu.rst). The shifter now has the specified cross-coupled form,
       and the reads run Gear at a 500 ns maximum step: 35.8 s of CPU a read at tt on one thread. The
       README's simulation-time section gives the profile.
     - read bench CPU in the README; CI time
   * - The trapezoidal rule rings on the read's currents
     - I(VDD) swung between -155 and +488 nA on every 200 ns step while a row held
     - minor: misleads plots
     - The read, power-up, population, tile, bias loop and row bias benches run Gear, and the cell and
       shifter benches already did. The step bench's reference run keeps the trapezoidal rule, for bits
       only.
     - the benches' options
   * - The speed options could pick near-balanced bits
     - bypass and a damped integration could move the about 2% of cells near balance, which the unstable
       row counts
     - blocks the claim that mismatch picks each bit
     - read_step compares the population's options and step (Gear, 500 ns) with the trapezoidal rule at
       50 ns. Device bypass, which the review measured as a 1.3 to 1.5 times gain, left the bias loop's
       operating point unsolved at ss_cold and is not used (doc/failures/bypass-bias-operating-point.rst).
     - read_step; read_corners at ss_cold
   * - The unstable row was not measured
     - the population read only the corner's own supply at tt
     - blocks model_agreement_pp
     - The tt population reads each macro at 0.36, 0.40 and 0.44 V, 27 C, and prints
       population.unstable_pct.
     - unstable (printed)

One DOUT edge a read
--------------------

A review of commit 60a023c counted DOUT edges in CI's reads and asked for reads at the box's low-supply
corners. The output path then gained a column block (vilkey_colhold) and the shifter a reset, so these cases
went through the same kind of review: each failing case below was worked through in a run before its fix
was chosen. The runs are of 2026-12-23, on the extracted tile unless a case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 22 17

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DOUT toggles after it is first valid
     - 9 to 18 of a read's 128 enable windows held two DOUT edges: a column left high through the gap reads
       0 until its new cell decides, and in the gap no row drives it
     - blocks the one-edge rows
     - The columns return to 0 between rows. vilkey_colhold clamps them to VSS while no ROW_EN is high, and
       its IDLE resets each shifter's latch, so DOUT falls within 25 ns of ROW_EN and a bit that reads 1
       rises once in the next enable (doc/failures/dout-enable-dip.rst).
     - dout_one_edge at every corner; read_corners, dout_valid
   * - A zero's column floats into the shifter's band at fs, 70 C, 0.36 V
     - the enabled cell's off pull-up leaks 112 nA, as much as its W 8 pull-down sinks, and the column sat
       at 0.185 V, half of VDD
     - blocks the low-supply read
     - A replica of that pull-up leaks into a diode, and each column sinks twice its current, which is
       negligible away from the fast PMOS corners (doc/failures/cell-column-low-fs-low-supply.rst). The
       drawn cell is unchanged.
     - read_fs_low_supply; cell bench at the crossings
   * - The shifter reads a column at 90% of VDD as 0 at fs, 0.36 V
     - seven disabled cells pull a one's column down to 0.326 V at 70 C, and the latch switched only above
       0.85 to 0.90 VDD there; 6 of 64 bits were wrong in each of two samples
     - blocks the low-supply read
     - The input inverter's NMOS sits in its own p-well on IN, which moves the trip point to 0.73 VDD at
       fs, 70 C and 0.33 VDD at sf, 0 C (doc/failures/shifter-trip-fs-low-supply.rst).
     - read_fs_low_supply, dout_valid_fs_low_supply
   * - The shifter leaks at fs, 70 C
     - 11.5 to 12.1 nA static from VDDH and 11.4 to 11.8 nA from VDD, and a falling delay of -0.05 us at
       0.36 V (shifter bench, schematic)
     - minor: crossing only
     - MIP at L 2, diodes and mirrors at L 1.5: 7.1 nA, 3.0 nA and +0.10 us
       (doc/failures/shifter-fs-hot-mirror-leakage.rst)
     - shifter bench in make crossings
   * - A slow column edge could toggle the shifter
     - the detector shifter gave up to 71 OUT crossings on a 100 us ramp at fs
     - blocks the one-edge rows
     - The cross-coupled latch with an input pair writes one way on a monotone input.
     - shifter_ramp_rise_10us, _fall_10us, _rise_100us and _fall_100us at every corner
   * - The macro was never read at the box's low-supply corners
     - fs, 0.36 V, 0 and 70 C with VDDH at 1.98 V and sf, 0.36 V, 0 C with VDDH at 1.62 V
     - blocks closing the corners
     - Own rows read the whole macro there, two samples each.
     - read_fs_low_supply, dout_valid_fs_low_supply, dout_one_edge_fs_low_supply and the sf rows
   * - The cell bench loaded its columns more lightly than the macro
     - its idle drivers lacked the keeper that holds their stack's top at VSS, and its shifter was an old
       input inverter; with the macro's loads the row's VDD current at tt is 136 to 189 nA over 20 samples
     - minor: own budget row
     - The bench now carries the keepers, vilkey_colhold and the real shifters. Each column that reads 1
       feeds seven idle stacks and its sink, about 8 nA at tt. The macro's supply row holds. cell_supply
       stays in signoff/pending with its figure.
     - cell_supply (pending); supply
   * - Nothing stated the macro's current at the fast corners or with no row enabled
     - VDD drew 1.1 to 3.1 uA while reading at ff_hot and 0.5 to 1.5 uA at fs (CI population)
     - minor: the specification bounds typical only
     - The currents bench prints VDD and VDDH with no row enabled, with IREF at 20 nA and at 0 A. A split by
       device put 69 to 84% of the fast-corner read current in the idle cells' column pull-ups. Moving the
       ENB switch to the column end would cut it 2 to 4 times in scratch reads, but needs the cell redrawn
       and is not done (doc/failures/read-current-fast-corners.rst).
     - idle_vdd, idle_vddh, iref_off_vdd, iref_off_vddh (stretch)
   * - A 0's DOUT can pulse high at sf, 70 C
     - its cell sits at balance and drives the column high until it decides 0
     - minor: documents
     - README and Crossings state it; DOUT is valid at 20 us.
     - none in CI
