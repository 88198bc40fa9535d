The extracted cell's high node sags out of its band at ff_hot
==============================================================

What failed
-----------

The CI run of commit 6638389 on a clean clone (2026-12-22) simulated the cell bench on the extracted cell
for the first time. At ff_hot (0.44 V, 70 C), in mismatch samples 9 and 15, a high node settled 44 to 49 mV under VDD (b5 at 0.391 V in sample 9, whose eight pairs all sat at opposite rails), outside the 10% band, and
in sample 7 the holding current at the band's edge was 1.88 nA. Rows missed: cell_settle (20 us, never
in the band, samples 9 and 15), cell_margin (11.16% and 10.1% against 10%), cell_column (sample 9) and
cell_hold (5e-12 nA in sample 9, 1.88 nA in sample 7, against 2.5 nA). The other samples at ff_hot, and
the schematic in earlier runs, met these rows. The macro's own rows on the extracted tile (settled,
dout_valid) passed at every corner in the same run.

Cause
-----

The drawn NMOS junction on VSS. At 0.44 V and 70 C the high node's holding current is what its PMOS
supplies beyond the forward-biased junctions that the node, as a body, feeds. Each half's NMOS (W 2, L 2,
body on the other node) is drawn as two devices of two fingers, so its junction on VSS is 0.58 um2 where
the schematic's single four-finger device assumed 0.435 um2, and the n+ area in that p-well is 0.87
against 0.725 um2 (20% more). One ngspice run on a copy of the CI run's ff_hot sample 9 deck (same seed,
ngbehavior=hsa as signoff sets it) gave the CI's figures (11.16%, 5e-12 nA); the same deck with each of
those fingers' VSS-side area and perimeter cut to the schematic's share gave 9.93% and 3.4 nA, inside
both rows, though with little margin (extracted cell, 2026-12-22). The extraction's 32 fF on each node
changes no DC current.

Fix
---

Each half's NMOS is now one device of W 1, L 2 in two fingers of 0.5 um, drawn as one row that shares its
middle drain on the half's node, and the row diode is W 16, L 2 in two fingers, so the cell NMOS still
runs at the row diode's current density (5 nA a half at balance). The NMOS n+ area in the other half's
p-well is now 0.435 um2 (0.29 on VSS, 0.145 on the node) against 0.87 um2 before, and the extracted
junctions equal the schematic's (build/layout/vilkey_tile_merged.spice). The replica of the bias loop keeps
its W 8 diode and four W 2 halves at the same 5 nA a half: with W 4 and W 1 there, pbias_vbp_floor fell to
0.096 V at sf, 0 C, 0.36 V against 0.1 V.

``signoff sim signoff/vilkey.toml cell --corner ff_hot`` on the extracted cell (2026-12-23, 20 samples,
gear): cell_margin at most 7.39% (sample 9), cell_hold at least 7.4 nA (sample 9), cell_settle at most
8.32 us and cell_column at most 8.32 us. Sample 9's nodes are in their bands within 4.6 us of enable, each
column rises once, and the row's I(VDD) holds without steps or ringing after the enable spike (waveforms
of that run's deck plotted here, not committed).
