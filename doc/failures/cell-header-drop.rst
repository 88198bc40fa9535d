Header drop moves the cell off the replica's balance
====================================================

What failed
-----------

At ss_cold a cell with A and B tied settled at 150 mV while the replica that sets VBP sat at 180 mV.
The decisions then started below the balance point and took longer.

Cause
-----

The header was a pfet_01v8_lvt of W 1, L 0.35. At 0.36 V and 0 C it runs in weak inversion and dropped
14 mV carrying both halves' current, and the balance point moves about twice as far as the PMOS sources.

Fix
---

The header is now W 6 in two fingers and drops 6 mV with the final halves. The replica in the cell
bench has its share of header copies (two for four halves), so its PMOS sources sit where the cell's do,
and the replica in vilkey_pbias needs the same.
