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

Not fixed yet (signoff/pending). The two 2-finger rows cannot share an end inside the 6.4 um p-well hole,
so the next attempt needs a wider hole for one four-finger row, as the schematic assumed, or more holding
current in the circuit; either is rerun at ff_hot under mismatch.
