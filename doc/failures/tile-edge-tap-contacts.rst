Substrate tap contacts too close across the tile's top shared edge
==================================================================

What failed
-----------

Magic's full DRC of the first tile (layout/vilkey_tile.tcl) reported licon.2, li.3 and mcon.2 findings
along y = 88 um, where the flipped top row of cells meets the ring's top row of dummies. The same edge
inside the array (y = 44 um) was clean.

Cause
-----

Each cell's substrate tap lies on its bottom edge, so two flipped neighbours put their contact rows
face to face. The cell keeps its contacts 0.1 um from the edge (0.2 um apart across the edge), but
the dummy cell's contact row came out of Magic reaching 0.06 um from the edge, which leaves 0.16 um
against the 0.17 um rule. Why the dummy's contact row grows when the same frame is painted in both
cells was not found in this session.

Second finding
--------------

With the contacts kept 0.1 um from the edge, the next DRC run of the tile still had li.3 findings
(120 of them) at the column boundaries of the flipped rows: each cell's tap li stopped 0.04 um
inside its side edges, so two neighbouring cells left 0.08 um of li gap against the 0.17 um rule.

Fix
---

The tap's li runs the cell's full width (layout/vilkey_cell.tcl, proc frame), so it merges with the
next cell's tap li into one strip, and the VSS label sits at y = 0.05 um on metal1, off the
contacts. `signoff run signoff/vilkey_tile.toml` on 2026-12-22 passed drc (KLayout deck and Magic's
full rules) for the tile, the cell and the row bias mirror. Which change removed the licon.2 and
mcon.2 findings at y = 88 um was not isolated: no run was made with only one of the two changes.
