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

Fix
---

Not fixed yet. Either the dummy's tap is drawn so that nothing painted later over it can reshape the
contact, or the tap row moves off the edge with its own spacing to the flipped neighbour.
