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

RESULTS_TABLE

## Running it

Two commands on a fresh machine, from the top of the repository:

| Command | What it does |
|---|---|
| `make read` | netlists the leaves, sets up the Python environment and prints the 64-bit word of one fixed-seed macro (seed 1) at typical |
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

CPU_TEXT
