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
inverter and load on B. The level shifter keeps its state on one latch node, held by current-limited keepers
and written by two LVT input detectors, one for each edge.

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
DOUT must be sampled 20 us after the enable edge. Bit k of the word is row k div 8, column k mod 8. After
power-up, VDD, VDDH, IREF and TRIM must be stable for 200 us before the first ROW_EN: the bias loop takes up to
107 us to settle within 2 mV (bias_startup at ss_cold, pbias bench, schematic), and the power-up bench reads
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
signoff/vilkey_tile.toml tile --corner CORNER --samples 10`, extracted tile).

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
| shifter delay rise / fall, us (sim, shifter) | at most 2 (own rows) | 0.09 / 0.12 | 1.09 / 0.60 | 0.03 / 0.05 | 0.18 / 0.12 | 0.17 / 0.07 |

The trim codes chosen in the CI run spread from 5 to 10 at tt and from 6 to 9 at ss_cold. The VDD current
is bound at typical only; at ff_hot and fs it is set by the forward-biased junctions of settled cells and the
leakage of the fast LVT PMOS. Eight tt macros of an earlier stopped run, which also read 0.36 and 0.44 V,
gave an unstable fraction of 0 to 6.25%, mean 2.3%; the tt population now reads 0.40 V alone
(signoff/pending). Blank cells were not run at that corner. The other blocks' rows and the crossings are in
doc/headroom.rst and doc/crossings.rst.

Runs on the extracted tile and cell at tt (`signoff sim signoff/vilkey.toml BENCH --corner tt`, extracted
layout of the tile, the cell and the row bias mirror, schematic of the other blocks). The read and cell rows
are of 2026-12-23, after the cell's NMOS and output inverter were redrawn; steps and population are of
2026-12-22, before that change:

| Figure (bench, samples) | Limit | Extracted, tt | Schematic, tt (table above) |
|---|---|---|---|
| bits read of 64 (read, 2) | at least 61 | 64, 64 | 64, 64 |
| DOUT valid after enable, us (read, 2) | at most 20 | 4.6, 8.8 | 6.7, 7.0 |
| bits equal at 200 ns and 50 ns maximum steps (steps, 2) | 64 | 64, 64 | 64, 64 |
| settled cells, mean % (population, 2) | at least 95 | 100 | 100 |
| ones, mean % (population, 2) | 40 to 60 | 56.3 | 49.6 |
| row current, every row, nA (population, 2) | 72 to 88 | 79.0 to 79.2 | 79.2 to 81.3 |
| VDD current while reading, every row, nA (population, 2) | at most 360 | at most 220 | at most 222 |
| cell settling, us (cell, 20 rows of 8, extracted cell) | at most 13 | 11.7 | 9.2 |
| holding current of a settled node, nA (cell, 20, extracted cell) | at least 2.5 at ff_hot | 11.9 | 12.8 |

The schematic column's population figures are of 20 samples and the extracted column's of 2, so the ones
fraction is not compared here. At ss_cold the read bench on the extracted tile read 64 bits with DOUT valid
after 9.7 and 13.8 us (2 samples, 2026-12-23).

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
| `xschem/` | leaf schematics and symbols: `vilkey_reference`, `vilkey_pbias`, `vilkey_rowbias`, `vilkey_cell`, `vilkey_shifter` |
| `spice/` | the levels above: `vilkey_tile` (4 x 4 cells, the tile's schematic), `vilkey_array` and `vilkey` (written by `make_array.py`, with estimated wire loads between the tiles) |
| `layout/` | Magic Tcl scripts of the cell, the tile and the row bias mirror, the extraction's reduction for the macro's benches and the tile's picture |
| `benches/` | plain ngspice decks, the stimulus (written by `make_stimulus.py` from the read schedule), the population command bench and the crossings configuration |
| `model/` | Python: read schedule, waveform readout and population figures (the bit model comes later) |
| `tests/` | pytest, with the inputs we wrote in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the locked limits, our configurations `vilkey.toml` (the macro) and `vilkey_tile.toml` (the drawn tile) and the pending list |
| `doc/` | design review, headroom, crossings, and one note for each design failure under `doc/failures/` |

## Simulation time

On the extracted tile (reduced as above) a read took 454 s of CPU for the read bench's two samples at tt,
about 227 s a read (`signoff sim`, 2026-12-22); on signoff's unreduced extraction one read ran into the
bench's 10-minute limit (doc/failures/tile-extracted-read-cpu.rst). The figures below are of the schematic.

One read of the whole macro (8 rows in 177 us, about 1,500 kit devices) takes about 190 s of CPU on one
thread at tt: 140 s of transient over 3,024 time points at about 11 Newton iterations each, and the rest in
loading the kit and the operating point (the read bench's deck at tt, sample 1, run alone with ngspice here,
schematic). The first cut took 375 s of CPU for the read bench's two samples at tt, about 188 s a read,
measured the same way on commit 07e99ed here. The step guard is gone, because the revised cell decides
during the rise of its row line and the same word comes out at maximum steps of 200 ns and 20 ns (step bench,
two seeds at tt; CI's row read_step compares 200 ns with 50 ns to save CPU),
but the larger halves and the body-coupled nodes take as many Newton iterations as the guard's extra points
did. The plan's budget of 30 s a read is not met (signoff/pending). A maximum step of 500 ns or Gear
integration made the read slower, not faster: 397 s against 367 s of CPU for the two samples at 500 ns
and 200 ns, and 4,421 time points with Gear against 3,024.

The population bench changes its sources with `alter`, never with `alterparam` and `reset`, because every
`reset` expands the whole netlist again. Its trim search walks from code 8 towards 80 nA, reading
row 0's current from the operating point of each code. Each sample reads its corner, and at ss_cold
and ff_hot also the 0.40 V, 27 C point of the same process for the flips. The reads at 0.36 and 0.44 V at
typical, which the unstable stretch row needs, are left out to fit CI (signoff/pending).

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
taking 4,185 s, with only the rows of signoff/pending open. It would not fit on a 2-core machine
(signoff/pending).
