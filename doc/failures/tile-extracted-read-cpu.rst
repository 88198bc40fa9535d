The macro's read on the extracted tile ran out of time
======================================================

What failed
-----------

With the tile's layout key in signoff/vilkey.toml, the read bench at tt reached signoff's 10-minute limit
of the bench unfinished, after about 8.5 minutes of CPU, where a read on the schematic tile takes about
190 s (`signoff sim` of the read bench at tt, earlier session). At that pace, an estimate from the one
stopped run, the population's 140 reads would need at least two and a half hours on eight cores.

Cause
-----

Magic extracts each drawn finger as its own device and keeps the ring's shorted dummies, so a tile is
1,332 devices and 1,397 capacitors, against the schematic's 320 devices: 740 shorted dummies (20 ring
cells of 37) and 592 fingers for the 304 devices of the 16 cells once parallel fingers are merged.

Fix
---

The macro's benches take the tile as `make layout` writes it in build/layout/vilkey_tile_merged.spice:
`signoff extract` of the tile, then layout/merge_fingers.py, which drops each device whose four terminals
are one net and merges parallel fingers into one device with their widths, areas and perimeters summed,
keeping every capacitor. signoff/vilkey.toml names it with the key `extracted`, so signoff matches it with
the schematic before a bench uses it. The tile's own row, tile_settled, still simulates signoff's
unreduced extraction. A read then took 454 s of CPU for the read bench's two samples at tt (about 227 s
a read), with 64 bits read and DOUT valid after 4.5 and 6.5 us (`signoff sim` on a scratch copy of
signoff/vilkey.toml naming the same file, 2026-12-22, extracted tile). What merging changes: each
merged device draws one mismatch sample for its fingers, as the schematic's nf devices do, where the
unreduced extraction draws one a finger.
