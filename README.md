# vilkey

vilkey is a 64-bit weak physical unclonable function, a SKY130 hard macro that gives a disposable wearable
sensor patch its chip ID and key seed. It runs from a 0.4 V rail, reads one row of eight bits at a time and
level-shifts the row to 1.8 V outputs. Each bit is a body-driven feedback cell after the 0.3 V weak PUF of
Della Sala et al. (Exploiting Body-Driven Feedbacks in Physical Unclonable Functions for Ultra Low Voltage,
Ultra Low Power Applications, sections III and IV): a complementary current mirror compares two nominally
equal currents, and the cell's first inverter drives the output pair's bodies so that the mismatch offset
regenerates until both internal nodes sit at the rails.

```
             TRIM[3:0]              ROW_EN[7:0]
                 |                      |
 IREF 20 nA -> reference --VBN--> row bias mirror x8 --8 legs of 10 nA--> array 8 x 8 (2 x 2 tiles of 4 x 4)
               (LVT NMOS diode,   (LVT NMOS legs behind                    |   COL[7:0], 0.4 V
                binary trim)       1.8 V switches, EN/ENB/EQ)   VSSR       v
                                                                   level shifter x8 --> DOUT[7:0], 1.8 V
```

## Results

All figures below come from transistor-level simulation of the schematic (leaf netlists from xschem, no
layout yet), in the CI run of `.ci/run` on a clean clone of commit 5130f17, unless a row says otherwise.
Population figures are over 20 fixed-seed macros at each corner. Nothing here comes from the model or an
extracted layout, because neither exists yet.

| Figure | Limit | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|
| bits read of 64 (read bench, 2 seeds) | at least 61 | 64, 64 | run fails | 64, 64 | 64, 64 | 64, 63 |
| DOUT valid after enable, us (read bench) | at most 20 | 4.7, 4.2 | run fails | 0.09, 0.15 | 4.5, 5.9 | 1.2, 1.2 |
| settled cells, mean % | at least 95 | 100 | 99.3 | 100 | 100 | 99.4 |
| ones, mean % | 40 to 60 at tt | 53.1 | 93.6 | 100 | 96.6 | 99.8 |
| flips from 0.40 V, 27 C, mean % | at most 5 (ss_cold, ff_hot) | 3.6 (not judged) | 9.6 | 9.0 | one read | one read |
| row current, nA, every row | 72 to 88 | 77.4 to 83.8 | 72.6 to 78.9 | 80.3 to 86.4 | 77.3 to 83.8 | 77.3 to 83.7 |
| VDD current while reading, nA, every row | at most 360 at tt | 99.9 to 121.4 | 84.5 to 92.6 | 291 to 366 | 91.3 to 101.4 | 152 to 188 |
| pre-mask unstable cells, mean % | stretch | 4.5 | 10.2 | 9.0 | 0 | 0.6 |

The word of the seed-1 macro at typical is 0x965c086db516d0d8 (read bench, bit k is row k div 8, column k
mod 8). At ss_cold the read fails because the DOUT of a few settled cells that read 0 is still wrong 20 us
after enable. At every corner but tt over 90% of the bits read 1, so those corners would give most chips
the same ID. At ff_hot and fs the cell's diode-connected Mp1 collapses, and at ss_cold and sf the release
point sits off the output pair's balance. That is the main open design problem
(doc/failures/fast-pmos-copy.rst and signoff/pending).

Block benches, schematic, from the same CI run:

| Figure | Limit (own row) | Result over the five corners |
|---|---|---|
| row current at trim codes 0, 8, 15, nA (reference bench) | code 8 within 60 to 100 | 91.6 to 105.9, 72.6 to 84.1, 61.4 to 71.2 |
| trim steps, % | 1.5 to 4 | 2.23 to 3.31 |
| EQ release after ROW_EN, us (row bias bench) | 1.5 to 3 | 2.08 to 2.25 (2.00 to 2.45 under mismatch at tt) |
| level shifter delay, us | at most 2 | 0.03 to 0.67, but 4.2 at ss_cold |
| cell settling, us (cell bench) | at most 13 | 2.2 to 2.8 at tt over 20 samples (the cell bench runs mismatch at tt only) |
| VBN error 200 us after IREF is switched on, mV (power-up bench) | at most 0.5 | at most 0.01 |

The specified power-up wait is 200 us from stable VDD, IREF and TRIM to the first ROW_EN.

## Running it

Two commands on a fresh machine, from the top of the repository:

| Command | What it does |
|---|---|
| `make read` | netlists the leaves, sets up the Python environment, reads the macro at typical with seeds 1 and 2 (the read_tt row's two samples) and prints the 64-bit word of seed 1 |
| `make check` | runs the Python tests and then `signoff run signoff/vilkey.toml`, the whole sign-off |

CI runs `.ci/run`, which installs what it needs, calls `make check` and prints `signoff/pending`.

The project needs these tools of the machine image: ngspice, xschem, the SKY130 kit under `$PDK_ROOT`
(`/opt/pdk` by default) and `signoff`, the sign-off command of this machine. `signoff run` judges every
row of the specification and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which holds every row not met yet and every
part of the specification not built yet. Python 3 with numpy, scipy and pytest is installed into
`build/venv` from `requirements.txt`.

## Tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: `vilkey_reference`, `vilkey_rowbias`, `vilkey_cell`, `vilkey_shifter` |
| `spice/` | the levels above: `vilkey_tile` (4 x 4 cells), `vilkey_array` and `vilkey` (written by `make_array.py`) |
| `benches/` | plain ngspice decks, the shared stimulus, and the population command bench |
| `model/` | Python: waveform readout and population figures (the bit model comes later) |
| `tests/` | pytest, with the inputs we wrote in `tests/cases/` |
| `signoff/` | the locked limits, our configuration `vilkey.toml` and the pending list |
| `doc/` | design review, headroom table and one note for each design failure under `doc/failures/` |

## Simulation time

One read of the whole macro (8 rows in 176 us, about 1,400 kit devices) took 148 to 159 s of CPU on one
thread at tt (three runs of the read deck with maximum steps of 200 ns, 500 ns and 1 us, schematic, KLU,
signoff's start-up file), against the plan's budget of 30 s. The plan's budget is not met. Most of the time
goes to the breakpoints that `benches/step_guard.sp` places every 5 ns for 2 us around each row's EQ release:
they raise a read from about 3,500 to about 15,600 time points, and without them the cells' decisions follow
the solver's step instead of the mismatch (doc/failures/numerical-decision.rst). What we did to get there:

| Change | Read time, one thread, tt |
|---|---|
| first deck, 20 ns maximum step | about 330 s |
| 200 ns maximum step, KLU, only measured nodes saved | about 60 s |
| step guard around each release | about 150 s |

The population run changes its sources with `alter`, never with `alterparam` and `reset`, because every
`reset` expands the whole netlist again. Its trim search reads the operating point with every row enabled,
about half a second a code. A population run at tt (search and three reads) took 8 minutes with two runs
side by side on this machine. The whole of `.ci/run` on a clean clone took 69 minutes on 8 cores
(508 CPU-minutes), which would not fit the 120-minute CI limit on a 2-core machine.
