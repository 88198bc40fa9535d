Island diodes in the cell's schematic fail the layout match
============================================================

What failed
-----------

The first extraction of the drawn bit cell (layout/vilkey_cell.tcl) against build/xschem/vilkey_cell.spice
reported two model__parasitic__diode_ps2dn devices in the schematic and none in the layout. Everything
else matched.

Cause
-----

The schematic models each half's deep n-well island with a ps2dn diode (area 99, perimeter 40) from VSS
to the island's net. In the kit's Magic technology that device is extracted only from the photodiode
layer, so a drawn deep n-well gives no diode. Magic does extract the island's capacitance to the
substrate (0.12 fF/um2 of deep n-well): the extracted cell of `signoff extract` on that scratch configuration
has 18.2 fF from each of A and B to VSS (extracted layout, capacitance only).

Fix
---

With the two diodes taken out of the schematic the cell matched (`signoff extract` on a scratch
configuration of kind analog). The extracted layout then carries the island's capacitance and loses only
the diode's reverse leakage, which is far below the nodes' holding currents. The change to the schematic
landed with the tile (2026-12-22), and the schematic keeps a note that the islands are drawn, not symbols.
Since then the cell's benches simulate the extracted cell and the macro's the extracted tile; runs
without the diodes at tt: the cell bench (20 samples, every row met, extracted cell), the read bench
(2 samples, 64 bits each) and the population (2 samples, settled 100%) with the extracted tile, all
`signoff sim` on 2026-12-22. The other corners are run by CI.
