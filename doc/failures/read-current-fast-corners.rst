Idle column drivers draw the read current at ff_hot and fs
==========================================================

What was seen
-------------

CI's population runs (20 macros) drew 1.1 to 3.1 uA from VDD while reading at ff_hot and 0.5 to 1.5 uA at fs,
against 168 to 225 nA at tt. The specification bounds this current at typical only, so no row failed, but the
patch's battery sees the fast corners too. A row's current follows its word. In the read bench's fs sample 1
(``signoff sim signoff/vilkey.toml read --corner fs``, extracted tile, 2026-12-23) the row means were 478 nA
for the row with no one, 605 nA with one, 747 nA with two, 984 to 991 nA with four and 1,263 nA with six, and
52 to 59 nA in the gaps with no row enabled.

Cause
-----

We split VDD by zero-volt sources in a scratch copy of the read deck: one source each for the header, the
output inverters, the column driver and the dummy load of every cell, one for each shifter and one for the
PMOS bias block. The circuits are those of commit b424efa (the CI runs' circuits) with the schematic tile,
mismatch seed 1, one ngspice run per corner (2026-12-23). Every row read 64 bits. Each figure is the range of
the eight rows' means over their 20 us enable, in nA.

+------------------------------------------------+----------------+----------------+------------+
| Where the VDD current goes                     | ff_hot         | fs             | tt         |
+================================================+================+================+============+
| whole macro                                    | 1,815 to 2,580 | 865 to 1,276   | 177 to 199 |
+------------------------------------------------+----------------+----------------+------------+
| column drivers of the enabled row              | 1,251 to 2,029 | 661 to 1,075   | 30 to 50   |
+------------------------------------------------+----------------+----------------+------------+
| of which each column driven high               | 316 to 336     | 167 to 180     | 8          |
+------------------------------------------------+----------------+----------------+------------+
| of which each column driven low                | 59 to 63       | 31 to 33       | 1          |
+------------------------------------------------+----------------+----------------+------------+
| PMOS halves of the enabled row (headers)       | 242 to 249     | 89 to 96       | 95 to 103  |
+------------------------------------------------+----------------+----------------+------------+
| output inverters of the enabled row            | 202 to 229     | 58 to 68       | 2 to 3     |
+------------------------------------------------+----------------+----------------+------------+
| PMOS bias block                                | 69 to 70       | 46 to 47       | 49         |
+------------------------------------------------+----------------+----------------+------------+
| shifter input inverters                        | 18 to 20       | 3 to 6         | 0 to 1     |
+------------------------------------------------+----------------+----------------+------------+
| the 56 disabled cells, from their own VDD pins | 11 to 13       | -3 to 0        | -2 to 1    |
+------------------------------------------------+----------------+----------------+------------+

The column drivers carry 69 to 79% of the current at ff_hot and 76 to 84% at fs. In a disabled cell the
pull-up of the tristate driver is MUE (gate ENB, at VDD), MU1 and MU2 (LVT PMOS W 3, L 0.35, gates on YA) in
series to the column, and the keeper MKU holds the node between MUE and MU1 at 0 V. A is held at 0 V, so YA
sits at VDD and MU1 and MU2 are off only by Vsg = 0. When the enabled cell drives its column high, each of the
seven disabled cells on that column passes about 44 nA at ff_hot and 23 nA at fs from the column through MU2,
MU1 and MKU to VSS (the keepers of those cells returned 305 to 327 nA and 161 to 175 nA a column), and the
enabled cell's pull-up supplies it from VDD. A column driven low costs less, because only the enabled cell's
own MU1 and MU2 leak into it from VDD through MUE.

The next contributors belong to the enabled row. Its PMOS halves carry the cells' own current and, at ff_hot,
72 to 77 nA of forward-biased NMOS body junctions. Its output inverters draw 11 to 32 nA a cell at ff_hot (row
1) through the PMOS of the high node's inverter (LVT W 0.84, L 0.5), because a settled high node sits 24 to 27
mV under VDD. A disabled cell's inverters, with both NMOS at Vgs = 0, draw only 0.24 nA, so the NMOS side is
not the path.

Fix tried
---------

The cell is drawn, so nothing is changed here. The candidate below keeps the driver's devices and sizes and
changes two connections: the ENB switch MUE moves to the column end (VDD, MU1, MU2, MUE, column), and the
keeper MKU (the same nfet_01v8 W 0.42, L 0.15 on ENB) ties the node between MU2 and MUE to VDD instead of VSS.
A disabled cell then meets its column with a PMOS whose gate sits at VDDH, 1.4 V above its source, and whose
other side is at VDD, so neither a high nor a low column leaks into it. The enabled cell is unchanged in DC.

Scratch reads of the same decks with the candidate (schematic tile, seed 1, 2026-12-23):

+---------+----------------------------+----------------------------+---------------------+-----------+
| Corner  | VDD while reading, nA,     | VDD while reading, nA,     | DOUT valid, us, as  | Bits read |
|         | as drawn                   | candidate                  | drawn and candidate |           |
+=========+============================+============================+=====================+===========+
| tt      | 177 to 199                 | 160 to 169                 | 3.85, 3.76          | 64, 64    |
+---------+----------------------------+----------------------------+---------------------+-----------+
| ss_cold | 122 to 130                 | 123 to 131                 | 6.54, 6.67          | 64, 64    |
+---------+----------------------------+----------------------------+---------------------+-----------+
| ff_hot  | 1,815 to 2,580             | 727 to 917                 | 3.20, 3.21          | 64, 64    |
+---------+----------------------------+----------------------------+---------------------+-----------+
| sf      | 167 to 178                 | 168 to 178                 | 5.70, 5.81          | 64, 64    |
+---------+----------------------------+----------------------------+---------------------+-----------+
| fs      | 865 to 1,276               | 298 to 390                 | 4.53, 4.42          | 64, 64    |
+---------+----------------------------+----------------------------+---------------------+-----------+

Row by row, the candidate cuts the read current by 2.0 to 3.5 times at ff_hot and 2.3 to 4.3 times at fs, most
in the rows with most ones, and reads the same word at every corner. What is left at ff_hot is the enabled
row's PMOS halves and output inverters (about 450 nA together), 58 to 62 nA for each column driven low, and
the bias block.

Two costs remain open. The candidate puts back the ENB switch between the pull-up and the column, which an
earlier version of this driver had (see the note on the column driver's leakage at the fast-PMOS corners): in
these reads the worst column lag at ss_cold grew from 1.37 to 1.52 us and the mean lag of a column driven high
from 0.99 to 1.05 us, while the cell bench's own row at ss_cold has only 0.18 us to spare on the extracted
cell. The candidate's reads also took more CPU (ngspice on one thread, decks that save about 600 currents: 38,
100, 156, 119 and 194 s at tt, ss_cold, ff_hot, sf and fs against 49, 34, 88, 30 and 63 s as drawn), because
in the settled part of each row the step cycled through 23, 45 and 91 ns where the drawn driver took a few
hundred nanoseconds. We have not found which node holds the step. The cell bench, the population, the
extracted cell and the DOUT edge count were not run on the candidate, and the cell would have to be redrawn
and pass LVS again.

Currents with no row enabled
----------------------------

The currents bench (benches/currents.sp) holds every row disabled, averages the rail currents 200 to 300 us
after IREF is switched on, switches IREF off and averages again 20 to 30 ms after the step. A copy of its deck
with VBN and VBP saved (one run per corner, extracted tile, 2026-12-23) shows why the window starts that late.
Once IREF is off, VBN empties within about 15 ms (0.11 mV at ss_cold 15 ms after the step), and VBP, whose
amplifier has lost its tail current, floats on leakage. VBP was still rising 1.8 mV/ms at tt and 1.1 mV/ms at
ss_cold at the end of the window, but the VDD current changed by at most 0.75% between the window's halves
(ss_cold), so the bench prints that change as vdd_iref_off_creep_pct.
The column block adds to these currents
---------------------------------------

vilkey_colhold, added for the fs, 0.36 V reads, sinks twice the leakage of a replica pull-up from every
column. In a scratch read of the working tree with the block (extracted tile, fs, seed 1, 2026-12-23) the row
means were 493 to 1,434 nA against 478 to 1,264 nA without it, about 28 nA more for each column driven high,
and the gaps with no row enabled drew 67 to 71 nA against 52 to 59 nA. The currents bench gave 148 nA idle
from VDD at ff_hot with the block (signoff sim, extracted tile, 2026-12-23) and 89.5 nA on a scratch copy of
its deck with the committed circuits. The candidate
above would also remove most of the idle stacks' share of cell_supply at tt (signoff/pending).
