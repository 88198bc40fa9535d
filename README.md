# vilkey

vilkey is a 64-bit weak physical unclonable function, a SKY130 hard macro that gives a disposable wearable
sensor patch its chip ID and key seed. It runs from a 0.4 V rail, reads one row of eight bits at a time and
level-shifts the row to 1.8 V outputs. Each bit is a body-driven feedback cell after the 0.3 V weak PUF of
Della Sala et al. (Exploiting Body-Driven Feedbacks in Physical Unclonable Functions for Ultra Low Voltage,
Ultra Low Power Applications, sections III and IV): two identical halves, each an LVT PMOS over an LVT NMOS,
whose bodies are driven from the other half's node, so that the mismatch between the halves regenerates
until the two nodes sit at opposite rails.

```
             TRIM[3:0]                                     ROW_EN[7:0]
                 |                                             |
 IREF 20 nA -> reference --VBN--> PMOS bias and feed --FEED--> row bias mirror x8 --VGN, EN, ENB--+
               (LVT NMOS diode,   (replica of 4 halves,        (drivers, feed switch,           |
                binary trim)       VDDH amplifier)              LVT row diode to VSSR)          v
                                          |                                            array 8 x 8
                                          +--------------------VBP-------------------> (2 x 2 tiles of 4 x 4)
                                                                                            | COL[7:0], 0.4 V
                                                                                            v
                                                                 level shifter x8 --> DOUT[7:0], 1.8 V
```

## How it works

A disabled row holds both nodes of each of its cells at 0 V and cuts the cells' PMOS from VDD. When ROW_EN
rises, the row's drivers release the resets, turn the headers on and switch FEED, an 80 nA copy of the
trimmed reference current, into the row's LVT diode, which returns through VSSR and sets the row's NMOS gate
line VGN. Both nodes of a cell charge through the PMOS halves, and as VGN rises over about a microsecond the
NMOS halves pull them back towards the pair's balance point, where whichever node falls first pulls the other
half's bodies down and loses. No equalize switch and no inverter threshold take part, so process, supply and
temperature reach both halves alike and only mismatch picks the bit.

The PMOS gate line VBP comes from an always-on loop: an amplifier supplied from VDDH holds the midpoint of a
replica of four cell halves (with their headers) at VDD/2. VBP therefore follows the LVT PMOS over the corners,
from about 0.15 V at sf, 0 C, 0.36 V to 0.73 V, above VDD, at fs, 70 C, 0.44 V. The row current is the
current of the enabled row's own diode, so the cells' mismatch and the forward-biased junctions of settled
cells (whose bodies sit a whole supply from their sources) return through VSS and stay out of it.

Each cell drives its column through an output inverter on A and a tristate stage, with an identical dummy
inverter and load on B. At the foot of the array, vilkey_colhold clamps the columns to VSS and resets the
shifters while no row is enabled, and sinks from each column twice the leakage of a replica of an enabled
cell's pull-up, which at fs, 70 C, 0.36 V is as large as the cell's own pull-down
(doc/failures/cell-column-low-fs-low-supply.rst). Each column ends in a level shifter whose LVT NMOS input
pair, driven by the column and its 0.4 V inverse, writes a cross-coupled latch. The NMOS that turns on draws
its current through a PMOS diode on its side, and a mirror copies twice that current into the other latch
node, so the pull-up follows the input pair over the corners without a bias branch. Once the latch has
flipped, a cross-coupled switch cuts the diode branch, so only leakage flows while static. The input inverter's
NMOS sits in its own p-well tied to the column, which lowers the latch's trip point at fs, where the fast
PMOS would otherwise hold it near the top of VDD.

| Pin | Level | Function |
|---|---|---|
| VDD | 0.4 V (0.36 to 0.44 V) | cells, replica, shifter inputs |
| VDDH | 1.8 V | drivers, feed, bias amplifier, shifters |
| VSS | 0 V | substrate and common return |
| VSSR | 0 V | return of the enabled row's diode, so the tester reads the row current as I(VSSR) |
| IREF | about 0.2 to 0.3 V | 20 nA bench current into the reference |
| TRIM[3:0] | 1.8 V | static trim code, 8 is nominal |
| ROW_EN[7:0] | 1.8 V | one-hot row enable |
| DOUT[7:0] | 1.8 V | bit of column c of the enabled row |

A read holds TRIM static, raises one ROW_EN for 20 us and drops it for at least 2 us before the next enable.
DOUT must be sampled 20 us after the enable edge. Bit k of the word is row k div 8, column k mod 8.

DOUT returns to 0 between rows. While no ROW_EN is high, vilkey_colhold clamps every column to VSS and
resets every shifter's latch, so a DOUT that was high falls once, within tens of nanoseconds of ROW_EN.
A bit that reads 1 then rises once in the next enable, after its cell has decided, and a bit that reads 0
keeps DOUT low throughout, except at sf at 70 C, where the DOUT of a 0 can pulse high while its cell sits
at its balance point, before it decides. Only DOUT at the 20 us sample is valid. The read bench counts
every DOUT edge beyond the first in each enable and in each gap (read.dout_extra_edges). Every read of
the CI run of 9eca9bb (extracted tile, Results) scored 0; CI reads the macro at no sf point above 27 C
(doc/crossings.rst, What fails).

After power-up, VDD, VDDH, IREF and TRIM must be stable for 200 us before the first ROW_EN: the bias loop
takes up to 107 us to settle within 2 mV (bias_startup at ss_cold, pbias bench, schematic), and the power-up bench reads
row 0 after that wait.

## The drawn tile

![The 4 x 4 tile in its ring of dummy cells, with the VBP, VSS and VDD straps in the left ring column](doc/img/vilkey_tile.png)

The tile (layout/vilkey_tile.tcl, drawn by Magic in batch from `make layout`; picture written by
layout/tile_picture.py with `make picture`) holds 4 x 4 bit cells of 36 x 22 um in a ring of 20 dummy
cells. Each cell is mirror-symmetric about the line between its halves, each half on its own deep n-well
island whose n-well ring carries the half's PMOS and whose p-well holds its NMOS, both on the other half's
node. The tile mirrors odd columns and flips odd rows, so neighbours share rails and a gradient reaches A
and B alike. The dummies carry the same wells and devices, all shorted, and LVS drops them. The row bias
mirror (layout/vilkey_rowbias.tcl) is drawn beside it as its own cell.

| Block | Area, um2 (extracted layout, `signoff run signoff/vilkey_tile.toml`, 2026-12-22) |
|---|---|
| vilkey_tile, with its dummy ring | 28,567 (216 x 132 um) |
| vilkey_cell | 802 |
| vilkey_rowbias | 270 |
| macro, estimated | at least 116,400: four tiles and eight row bias mirrors as drawn; the reference, the bias loop and the eight level shifters are not drawn and not counted |

The same run passed drc (the kit's KLayout deck and Magic's full rules), lvs and pex for the tile, the cell
and the row bias mirror, met tile_settled with 100% of the cells settled in every one of 10 samples at each
of the five corners (tile bench on signoff's extraction of the tile, with stand-ins for the undrawn bias
blocks written in benches/tile.sp), and caught the planted layout fault tile_pitch (a 35.8 um cell pitch,
which brings mirrored islands 6.1 um apart) by drc. After the cell's NMOS and output inverter were redrawn
(2026-12-23), `signoff run signoff/vilkey_tile.toml --only drc,lvs` passed drc and lvs with the same areas,
and the tile bench gave 100% settled in each of 10 samples at each of the five corners (`signoff sim
signoff/vilkey_tile.toml tile --corner CORNER --samples 10`, extracted tile). The tile bench now drives the tile from the schematic
reference and PMOS bias blocks, their one FEED switched into each row by its row bias mirror as in the
macro, in place of the earlier ideal amplifier and current sink. It gave 100% settled in each of 10 samples
at each corner (`signoff sim`, extracted tile, 2026-12-23); the least margin is at ff_hot, where a high node
sat 10.5 mV inside its band. `signoff run signoff/vilkey_tile.toml` then ends in SIGNOFF OPEN, because
signoff holds tile_settled open while a block in its bench is undrawn (signoff/pending).

The macro's benches in signoff/vilkey.toml simulate the extracted tile, cell and row bias mirror. For the
tile they take signoff's extraction with the 740 shorted dummies dropped and parallel fingers merged,
every wire capacitance kept (layout/merge_fingers.py, doc/failures/tile-extracted-read-cpu.rst); signoff
matches that netlist with the schematic before a bench uses it.

## Results

The table below comes from transistor-level simulation of the schematic (leaf netlists from xschem) before
the tile was drawn. Nothing here comes from the model, which does not exist yet. The runs on the extracted
tile follow the table. Two sources are used, and each row names its own:

- CI: a run of `.ci/run` on a clean clone of commit fe3d6b3, stopped after 29 minutes because it would not
  have finished inside CI's limit (see CI time). By then it had run the tests, the bias bench, the read bench
  at every corner and 30 population samples (tt 1 to 20, ss_cold 1 to 10). The circuits are those of the
  present tree. Its trim search read each code from a short transient instead of an operating point.
- sim: runs of `signoff sim signoff/vilkey.toml BENCH --corner CORNER` on this tree during the work, with the
  sample count in parentheses. The cell bench ran before the idle column drivers got their keeper (commit
  d7adefd), which changes only the leakage of idle cells; the other runs are of the present circuits.

| Figure (source, bench) | Limit | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| bits read of 64 (CI, read, 2 seeds) | at least 61 | 64, 64 | 64, 64 | 64, 64 | 64, 64 | 64, 64 |
| DOUT valid after enable, us (CI, read, 2 seeds) | at most 20 | 6.7, 7.0 | 11.6, 12.0 | 6.2, 6.8 | 5.4, 8.6 | 8.8, 9.5 |
| bits equal at 200 ns and 20 ns maximum steps (sim, steps, 2) | 64 | 64, 64 | | | | |
| settled cells, mean % (population) | at least 95 | 100 (CI, 20) | 100 (CI, 10) | 100 (sim, 2) | 100 (sim, 2) | 100 (sim, 2) |
| ones, mean % (population) | 40 to 60 | 49.6 (CI, 20) | 47.8 (CI, 10) | 46.1 (sim, 2) | 44.5 (sim, 2) | 46.1 (sim, 2) |
| flips from 0.40 V, 27 C, mean % (population) | at most 5 at ss_cold, ff_hot | | 0.6 (CI, 10) | 1.6 (sim, 2) | | |
| row current, every row, nA (population) | 72 to 88 | 79.2 to 81.3 (CI, 20) | 78.7 to 81.0 (CI, 10) | 79.8 to 80.6 (sim, 2) | 79.6 to 79.8 (sim, 2) | 80.8 to 81.0 (sim, 2) |
| VDD current while reading, every row, nA (population) | at most 360 at tt | at most 222 (CI, 20) | at most 163 (CI, 10) | 1,311 to 2,522 (sim, 2) | 169 to 183 (sim, 2) | 674 to 1,216 (sim, 2) |
| bias loop phase margin, deg (sim, pbias) | at least 45 | 72.2 | 73.9 | 79.8 | 77.1 | 68.7 |
| bias loop start-up, us (sim, pbias) | at most 150 | 60.8 | 106.7 | | | 69.1 |
| VBP, V (sim, pbias) | | 0.415 | 0.197 | 0.665 | 0.253 | 0.579 |
| row current at code 8, nA (sim, reference) | 60 to 100 (own row) | 78.6 | 77.8 | 79.7 | 79.1 | 78.1 |
| cell settling, us (sim, cell, 20 rows of 8) | at most 13 (own row) | 9.2 | 11.9 | 7.6 | | |
| cell ones, % (sim, cell, 160 cells) | 40 to 60 (own row) | 51.9 | 51.9 | 52.5 | | |
| holding current of a settled node, nA (sim, cell, 20) | at least 2.5 at ff_hot (own row) | 12.8 | 9.3 | 4.5 | | |
| shifter delay rise / fall, us (sim, shifter, cross-coupled shifter of 2026-12-23) | 0 to 2 (own rows) | 0.09 / 0.08 | 1.16 / 1.12 | 0.02 / 0.01 | 0.18 / 0.10 | 0.27 / 0.09 |

The trim codes chosen in the CI run spread from 5 to 10 at tt and from 6 to 9 at ss_cold. The VDD current
is bound at typical only; at ff_hot and fs it is set by the forward-biased junctions of settled cells and the
leakage of the fast LVT PMOS. The tt population reads each macro at 0.36, 0.40 and 0.44 V, 27 C, for the
unstable row: two macros gave 1.56 and 3.13%, mean 2.34% (`signoff sim signoff/vilkey.toml population
--corner tt --samples 2`, extracted tile, 2026-12-23), and the CI run of commit e0e2efd gave a mean of 1.72%
over 20. Blank cells were not run at that corner. The other blocks' rows and the crossings are in
doc/headroom.rst and doc/crossings.rst.

Runs on the extracted tile and cell at tt (`signoff sim signoff/vilkey.toml BENCH --corner tt`, extracted
layout of the tile, the cell and the row bias mirror, schematic of the other blocks). The read, steps and
population rows are of 2026-12-23 with the cross-coupled shifter and Gear at a 500 ns maximum step, and the
cell rows of 2026-12-23 after the cell's NMOS and output inverter were redrawn:

| Figure (bench, samples) | Limit | Extracted, tt | Schematic, tt (table above) |
|---|---|---|---|
| bits read of 64 (read, 2) | at least 61 | 64, 64 | 64, 64 |
| DOUT valid after enable, us (read, 2) | at most 20 | 4.7, 7.6 | 6.7, 7.0 |
| bits equal with the population's options and with the trapezoidal rule at 50 ns (steps, 2) | 64 | 64, 64 | 64, 64 (200 ns against 20 ns) |
| settled cells, mean % (population, 2) | at least 95 | 100 | 100 |
| ones, mean % (population, 2) | 40 to 60 | 50.0 | 49.6 |
| row current, every row, nA (population, 2) | 72 to 88 | 79.0 to 79.2 | 79.2 to 81.3 |
| VDD current while reading, every row, nA (population, 2) | at most 360 | at most 219.4 | at most 222 |
| cell settling, us (cell, 20 rows of 8, extracted cell) | at most 13 | 11.7 | 9.2 |
| holding current of a settled node, nA (cell, 20, extracted cell) | at least 2.5 at ff_hot | 11.9 | 12.8 |

The schematic column's population figures are of 20 samples and the extracted column's of 2, so the ones
fraction is not compared here. At ss_cold the read bench on the extracted tile read 64 bits with DOUT valid
after 10.7 and 9.9 us, and the step bench gave 64 equal bits in both samples (2026-12-23, cross-coupled
shifter).

The first CI run on the drawn blocks (commit 6638389, 2026-12-22) met settled, dout_valid and every other
row of the macro's benches at every corner, and missed five of the cell bench's own rows on the extracted
cell: at ff_hot a high node of two samples stayed just outside its 10% band, and at ss_cold the column
lagged its node by up to 2.23 us. Each half's NMOS is now one W 1 device of two fingers on a W 16 row
diode, and the output inverter is W 10 (doc/failures/cell-extracted-ff-hot-sag.rst,
doc/failures/cell-extracted-column-lag.rst). The cell bench on the extracted cell, 20 samples at each
corner (`signoff sim signoff/vilkey.toml cell --corner CORNER`, 2026-12-23, gear):

| Figure (cell bench, extracted cell) | Limit | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| settling, us, slowest of 160 cells | at most 13 | 11.72 | 12.87 | 8.32 | 10.85 | 8.43 |
| margin from the rail, %, worst | at most 10 | 2.27 | 2.63 | 7.39 | 3.04 | 1.77 |
| column valid, us, slowest | at most 15 | 11.72 | 12.75 | 8.32 | 11.1 | 8.38 |
| column lag behind its node, us, worst | at most 2 | 0 | 1.82 | 0 | 0.42 | 0 |
| holding current at the band's edge, nA, lowest | at least 2.5 | 11.92 | 8.12 | 7.4 | 10.36 | 12.88 |
| ones, % of 160 cells | 40 to 60 | 53.8 | 53.1 | 53.1 | 51.3 | 52.5 |
| VDD current of the row, nA, highest | at most 160 at tt | 139.4 | | | | |

cell_settle at ss_cold has 0.13 us to spare: on 80 seeds of its deck 2 of 640 cells took over 12 us
(doc/failures/cell-settle-tail-ss-cold.rst, signoff/pending).

The CI run of commit fe6807d (2026-12-23, extracted tile, cell and row bias mirror) met every row of the
cell bench with the figures of the table above (it judges the lag at ss_cold, the holding current at
ff_hot and the VDD current at tt, and the other rows at every corner), read 64 bits in both samples at every corner with DOUT valid after
4.6 and 8.8 us at tt, 9.7 and 13.8 at ss_cold, 5.4 and 5.6 at ff_hot, 9.2 and 4.2 at sf and 5.3 and 5.3 at
fs, and gave 100% settled at every corner (population, 20 samples), ones 48.1 to 48.4% and flips 0.31% at
ss_cold and 2.42% at ff_hot.

### The output path

With the column block and the shifter's reset, the CI run of commit 9eca9bb (2026-12-23, `.ci/run` on a
clean clone, extracted tile, cell and row bias mirror, schematic of the other blocks) gave these figures.
Commit fb580e5 only added read_step to `signoff/pending`.

| Figure (row) | Limit | Result |
|---|---|---|
| extra DOUT edges in a read (dout_one_edge), 2 samples at each corner | 0 | 0 in all 10 reads |
| bits read at fs, 0.36 V, 0 and 70 C, VDDH 1.98 V (read_fs_low_supply), 2 samples | at least 61 | 64 in all 4 reads |
| DOUT valid there (dout_valid_fs_low_supply) | at most 20 us | 8.8 to 13.1 us |
| bits read at sf, 0.36 V, 0 C, VDDH 1.62 V (read_sf_low_supply), 2 samples | at least 61 | 64, 64 |
| DOUT valid there (dout_valid_sf_low_supply) | at most 20 us | 11.3, 12.0 us |
| extra DOUT edges at those points | 0 | 0 in all 6 reads |
| DOUT valid at the five corners (dout_valid) | at most 20 us | 4.3 to 15.3 us, worst at ss_cold sample 2 |
| VDD current while reading at tt (supply), population | at most 360 nA | 164 to 254 nA |
| OUT crossings on 10 us and 100 us ramps each way (shifter_ramp rows) | exactly 1 | 1 at every corner |
| VDD with no row enabled, IREF at 20 nA (idle_vdd, stretch) | | 36.8 to 148 nA, highest at ff_hot |
| VDDH with no row enabled, IREF at 20 nA (idle_vddh, stretch) | | 251 to 278 nA |
| VDD with IREF at 0 A (iref_off_vdd, stretch) | | 0.3 to 89 nA, highest at ff_hot |

In scratch reads (read bench deck at each point, sample 1) every DOUT fell within 25 ns of ROW_EN. The
cell bench now loads its columns as the macro does, and three of its own rows miss: cell_supply at tt,
cell_settle and cell_column_lag at ss_cold (signoff/pending). read_step gave 63 bits at ss_cold sample 2,
where bit 49, that sample's slowest near-balanced cell, follows the solver.

## Running it

Two commands on a fresh machine, from the top of the repository:

| Command | What it does |
|---|---|
| `make read` | netlists the leaves, sets up the Python environment, reads the macro at typical with seeds 1 and 2 (the read_tt row's two samples) and prints the 64-bit word of seed 1 |
| `make check` | runs the Python tests, draws the layouts (`make layout`) and then the whole sign-off: `signoff run signoff/vilkey_tile.toml` (the drawn tile) and `signoff run signoff/vilkey.toml` (the macro) |

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints `signoff/pending`.
`make crossings` runs each block's bench once at the crossings of the ranges that CI leaves out
(doc/crossings.rst).

The project needs these tools of the machine image: ngspice, xschem, Magic, KLayout (for `make picture`
and inside signoff), the SKY130 kit under `$PDK_ROOT`
(`/opt/pdk` by default) and `signoff`, the sign-off command of this machine. `signoff run` judges every
row of the specification and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which holds every row not met yet and every
part of the specification not built yet. Python 3 with numpy, scipy and pytest is installed into
`build/venv` from `requirements.txt`.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: `vilkey_reference`, `vilkey_pbias`, `vilkey_rowbias`, `vilkey_cell`, `vilkey_colhold`, `vilkey_shifter` |
| `spice/` | the levels above: `vilkey_tile` (4 x 4 cells, the tile's schematic), `vilkey_array` and `vilkey` (written by `make_array.py`, with estimated wire loads between the tiles) |
| `layout/` | Magic Tcl scripts of the cell, the tile and the row bias mirror, the extraction's reduction for the macro's benches and the tile's picture |
| `benches/` | plain ngspice decks, the stimulus (written by `make_stimulus.py` from the read schedule), the population command bench and the crossings configuration |
| `model/` | Python: read schedule, waveform readout and population figures (the bit model comes later) |
| `tests/` | pytest, with the inputs we wrote in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, our configurations `vilkey.toml` (the macro) and `vilkey_tile.toml` (the drawn tile) and the pending list |
| `doc/` | design review, headroom, crossings, and one note for each design failure under `doc/failures/` |

## Simulation time

A read of the macro (8 rows in 177 us, 7,937 equations on the extracted tile) costs 35.8 s of CPU on one
thread at tt, of which ngspice reported 5.5 s for loading and expanding the kit and the netlist (the read
bench's tt sample 1 deck run with ngspice here, extracted tile, 2026-12-23). The reads run Gear at a 500 ns
maximum step, without device bypass (doc/failures/bypass-bias-operating-point.rst).

The profile below led there. Each column is one ngspice run of the read bench's deck at tt, sample 1, on one
thread, with the transient stopped every 0.5 us and `rusage` printed at each stop (extracted tile,
2026-12-23), summed over the eight rows.

| Part of each row's slot | Detector shifter, trapezoidal, 200 ns (as committed before) | Detector shifter, Gear with bypass, 200 ns | Cross-coupled shifter, Gear with bypass, 200 ns |
|---|---|---|---|
| 0 to 1 us after the enable | 9.2 s, 294 (40), 1,392 | 12.8 s, 427 (82), 2,640 | 7.9 s, 407 (79), 1,921 |
| 1 to 3 us | 46.9 s, 567 (131), 7,477 | 40.8 s, 778 (158), 10,353 | 5.3 s, 256 (32), 1,512 |
| 3 to 8 us | 46.5 s, 776 (106), 7,794 | 36.9 s, 919 (130), 9,278 | 8.0 s, 506 (33), 2,010 |
| 8 to 20 us | 14.1 s, 960 (0), 1,928 | 13.7 s, 960 (0), 1,944 | 10.6 s, 960 (0), 1,949 |
| 0 to 0.5 us after the disable | 17.2 s, 324 (72), 2,373 | 17.7 s, 683 (210), 3,944 | 6.3 s, 319 (58), 1,283 |
| rest of the gap, and the 2 us before row 0 | 15.8 s, 316 (50), 2,616 | 12.5 s, 389 (79), 3,083 | 1.9 s, 140 (2), 387 |
| whole transient | 149.7 s, 3,237 (399), 23,580 | 134.3 s, 4,156 (659), 31,242 | 39.9 s, 2,588 (204), 9,062 |
| per row, lowest and highest | 3.6 s (row 7), 40.7 s (row 0) | 5.1 s (row 7), 29.5 s (row 1) | 2.8 s (row 2), 7.7 s (row 6) |

Each cell gives the transient's seconds as ngspice's `rusage` timed them (each run had a core of its own, so
they are close to its CPU), time points with the rejected ones in parentheses, and Newton iterations.

The CPU went where the columns move, and the shifters' nodes limited the step there: with each detector
shifter replaced by a 2 fF load the same transient took 2,364 points and 6,704 iterations against 4,156 and
31,242. Other runs of the same deck, on one thread:

| Run (2026-12-23) | CPU, s |
|---|---|
| detector shifters replaced by 2 fF loads, Gear with bypass, 200 ns (profiling copy) | 36.6 (6,704 iterations) |
| row 0 alone, 0 to 24 us, detector shifter, Gear with bypass | 21.2 of transient, half of it 1 to 3 us after the enable |
| the eight detector shifters alone, driven by the tt sample 1 word's columns as 0.4 V ramps, Gear, 500 ns | 11.2 (11,037 iterations) |
| the eight cross-coupled shifters alone, the same drive | 1.0 (2,599 iterations) |
| the reference, the PMOS bias and eight row bias mirrors alone, without the array, Gear, 500 ns | 1.2 |
| cross-coupled shifter, trapezoidal, 200 ns, stopped every 0.5 us | 56.4 |
| cross-coupled shifter, Gear with bypass at 200 ns, 500 ns and 1 us | 41.0, 33.3, 33.3 |
| cross-coupled shifter, Gear at 500 ns, as committed | 35.8 |
| cross-coupled shifter, Gear at 50 ns | 86.1 |

Each Newton iteration loads the whole macro, about 4.5 ms, so the detector shifters' own 11 s became
about 100 s of the read's: their starved nodes made every one of the other 1,300 devices iterate with
them (doc/failures/shifter-detector-read-cpu.rst). Without them a read's transient is almost all the
array's. Device bypass saved 7% once the shifter was replaced, and it left the bias loop unsolved at
ss_cold, so it is not used.

The read bench's decks before and after this change, each run alone with ngspice on this machine, eight at
a time (CPU from /usr/bin/time, user plus system, extracted tile, 2026-12-23). Before is commit 3203776
(detector shifter, trapezoidal rule, 200 ns), after is this tree:

| Corner, sample | Word | Settled cells | DOUT valid, us | Row current, nA | VDD current while reading, nA | CPU, s |
|---|---|---|---|---|---|---|
| tt 1, before | 0x000f026c5c21cfbd | 64 | 4.60 | 79.20 to 79.40 | 180.2 to 215.5 | 155.9 |
| tt 1, after | 0x000f026c5c21cfbd | 64 | 4.68 | 79.21 | 180.3 to 217.5 | 39.6 |
| tt 2, before | 0xfd52bc2accd3fb94 | 64 | 8.82 | 77.08 to 77.10 | 190.9 to 215.3 | 151.5 |
| tt 2, after | 0xfd52bc2accd3fb94 | 64 | 7.60 | 77.08 | 191.7 to 216.6 | 44.5 |
| ss_cold 1, before | 0x000f026c5c21cfbd | 64 | 9.67 | 78.42 to 78.43 | 133.8 to 144.9 | 148.8 |
| ss_cold 1, after | 0x000f026c5c21cfbd | 64 | 10.67 | 78.42 | 133.5 to 145.3 | 40.3 |
| ss_cold 2, before | 0xfd52bc2accd3fb94 | 64 | 13.85 | 76.08 to 76.14 | 134.5 to 138.7 | 141.0 |
| ss_cold 2, after | 0xfd50bc2accd3fb94 | 64 | 9.86 | 76.11 to 76.13 | 134.3 to 138.5 | 50.1 |

The row and VDD currents are each row's means. Bit 17 (row 2, column 1) of ss_cold sample 2 differs. The
same deck with the cross-coupled shifter reads it as 1 under the trapezoidal rule at 200 ns and as 0 under
the trapezoidal rule at 50 ns and under Gear at 50 and 500 ns, and the detector shifter under Gear at 500 ns
reads it as 0 too (one ngspice run each, 2026-12-23), so the earlier 200 ns trapezoidal step, not the
shifter, picked that near-balanced bit. The step bench therefore compares the population's options with
the trapezoidal rule at 50 ns at tt and at ss_cold (read_step).

The population bench changes its sources with `alter`, never with `alterparam` and `reset`, because every
`reset` expands the whole netlist again. Its trim search walks from code 8 towards 80 nA, reading
row 0's current from the operating point of each code. Each sample reads its corner, at ss_cold and ff_hot
also the 0.40 V, 27 C point of the same process for the flips, and at tt also 0.36 and 0.44 V, 27 C for the
unstable row, all in one ngspice process.

Scratch decks that load the kit themselves need ngspice's `ngbehavior=hsa`, as signoff's start-up file sets
it: with it a W 10, nf 2 LVT PMOS carries about 17% more current, and without it VBP comes out 7 to 12 mV low.

## CI time

The CI run of the previous landing (stop 10, commit 878552e, schematic tile) passed in 2,881 s on this
machine's 8 cores. The run of commit 6638389, the first with the drawn blocks, took 4,734 s (79 minutes)
on a clean clone with an empty HOME: it drew the layouts, ran signoff/vilkey_tile.toml (SIGNOFF PASS, the
spec check in 107 s) and then signoff/vilkey.toml, whose benches took 4,580 s with the extracted tile.
It ended in SIGNOFF FAIL on five cell rows. The run of commit fe6807d (2026-12-23, clean clone, empty HOME,
only PATH and PDK_ROOT set) took 4,334 s on the clock and 33,106 s of CPU (user plus system, /usr/bin/time):
signoff/vilkey_tile.toml ended in SIGNOFF PASS and signoff/vilkey.toml in SIGNOFF OPEN, its spec check
taking 4,185 s, with only the rows of signoff/pending open. It would not have fit on a 2-core machine.

The run of commit e0e2efd (2026-12-23, clean clone, empty HOME, only PATH and PDK_ROOT set), the first with
the cross-coupled shifter, Gear at 500 ns and the unstable reads, took 1,441 s on the clock and 10,953 s of
CPU (182.5 CPU-minutes, user plus system, /usr/bin/time) on this machine's 8 cores, against 33,106 s for
fe6807d: about 91 minutes on a 2-core machine, by that count. It ran 58 tests. signoff/vilkey_tile.toml
ended in SIGNOFF OPEN, with only tile_settled open (100% in every sample, held open because the bias blocks
in its bench are undrawn), and signoff/vilkey.toml in SIGNOFF OPEN, its spec check taking 1,283 s, with only
the model's rows and goal open. On the extracted tile it read 64 bits in every sample at every corner, with
DOUT valid after 10.67 us at worst (ss_cold), 100% settled at every corner, ones 48.3% at tt, flips 0.39
and 0.55% at ss_cold and ff_hot, every row current within 78.0 to 81.9 nA, the VDD current at most 236.3 nA
at tt, read_step 64 in all four samples and the unstable fraction 1.72% at tt (20 samples).

The run of commit 9eca9bb (2026-12-23, clean clone, empty HOME, only PATH and PDK_ROOT set), the first with
the column block, took 1,232 s on the clock and 9,317 s of CPU (155 CPU-minutes, user plus system,
/usr/bin/time). It ran 81 tests. It ended in SIGNOFF FAIL on read_step alone among the rows not already
pending (the section above), with flips 0.31 and 0.70% at ss_cold and ff_hot, every row current within 78.0
to 81.9 nA and the unstable fraction 1.95% at tt (20 samples).
The run of commit fb580e5, which lists read_step in signoff/pending and changes nothing else, took 1,372 s
on the clock and 10,460 s of CPU (174 CPU-minutes, user plus system) with the same figures, and ended in
SIGNOFF OPEN for both configurations with only the rows of signoff/pending open.
