Release offset of the first cut
===============================

What failed
-----------

The first cut (Mp2 a full copy of a W = 5 Mp1, Mn2 a full copy of the leg) read 0 ones in 20 samples at tt.

The case
--------

At the release point A = B = 0.24 V, so Mp2 and Mn2 both run with forward body bias that Mp1 and the leg do not
have. Mp2 gave 34 nA and Mn2 49 nA, a systematic offset of -15 nA against a mismatch sigma of 4.9 nA.

Cause
-----

Large copies have little mismatch, and the forward body bias of the output pair at the release point does not
cancel, because the NMOS gains more from 0.24 V of forward bias than the PMOS gains from 0.16 V.

Fix
---

We made the output pair small (Mp2 one unit of Mp1, W = 0.5, L = 0.35, Mn2 a tenth of the leg), which raises the
mismatch spread, and built Mp1 from ten copies of the Mp2 unit so that the narrow-width shift cancels. The first
inverter's PMOS (W = 0.65, L = 0.5) then sets the release point so that the body bias balances at tt. The ones
fraction at tt is 55% over 20 samples.
