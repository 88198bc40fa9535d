A rebuilt tile kept the previous build's geometry
=================================================

What failed
-----------

After the cell's NMOS and inverter were redrawn (2026-12-23), ``make layout`` in a build folder that still
held the previous tile gave Magic DRC errors inside the cells at places where the new script draws nothing:
the old second NMOS row and the inverter's old gate contact were still in the tile.

Cause
-----

layout/vilkey_tile.tcl builds the cell and the dummy in memory and then creates the tile and the dummy by
name. Magic finds vilkey_tile.mag and vilkey_dummy.mag of the previous build in its working folder
(build/layout), loads them, and the script paints the new geometry over the old. A clean clone has no such
files, so CI would not have seen it; a designer's rebuild does.

Fix
---

The script deletes vilkey_dummy.mag and vilkey_tile.mag in its folder before it builds. After that,
Magic's DRC of the cell, the row bias mirror and the tile was clean, and
``signoff run signoff/vilkey_tile.toml --only drc,lvs`` passed drc and lvs (2026-12-23).
