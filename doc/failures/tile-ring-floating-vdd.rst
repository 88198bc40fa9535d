The dummy ring's outer VDD rails floated
========================================

What failed
-----------

The macro's read bench on the reduced extraction of the tile (layout/merge_fingers.py, shorted dummies
dropped) stopped at its operating point: "singular matrix: check node xdut.xarray.xt0_0.well_n36_104_4",
then gmin and source stepping failed (`signoff sim` of the read bench at tt on a scratch configuration,
2026-12-22).

Cause
-----

The ring's bottom row is flipped and its top row is not, so each of them has its VDD rail, n-well and
n-tap on the tile's outer edge, where no other cell meets it and the tile's VDD strap did not reach. Those
two nets (Magic named them well_n36_n22 and well_n36_104_4) carried only the dummy PMOS shorted to them
and wire capacitance. In the unreduced extraction the shorted dummies sit on them, and the tile bench's
runs did not stop there, so DRC, LVS and tile_settled passed with two floating n-wells in the layout.
Once the dummies are dropped nothing but capacitors reaches them.

Fix
---

The tile's VDD strap (layout/vilkey_tile.tcl) takes the two outer rails too, with a via stack at each
end, so every dummy n-well sits on VDD. `signoff run signoff/vilkey_tile.toml` passed again (drc, lvs,
pex, tile_settled at five corners, the layout fault), and the tile's area grew from 28,545 to
28,567 um2. layout/merge_fingers.py now refuses a net that no device and no port reaches, so a floating
well stops the reduction instead of a bench.
