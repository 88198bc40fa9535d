Feed cascode needs a start-up path
==================================

What failed
-----------
The cascode gate of the feed (CASCODE) is made from the quarter copy, which is itself a copy of the feed. With the
supplies just on, PGATE sits at VDDH, no PMOS copy conducts, CASCODE stays low and the cascode stays off, so the feed
has a second, dead operating point. With the start-up path MB made negligible (W 0.42, L 20) a scratch run at
ss_cold never started, and the bench's start-up runs reported their full 300 us. With MB at W 1, L 0.5 the
loop started but took 239 us at ss_cold, against 150 us, because VDD at 0.36 V drives MB only weakly.

Cause
-----
Every current of the block comes from PGATE, and PGATE is pulled down only through the cascode or MB. MB has its gate
on VDD and connects PGATE to the sink drain, so it conducts while that drain is low and CASCODE has not come up.

Fix
---
MB is now W 10, L 0.5. The loop settles in 104 us at ss_cold, the worst of the five corners (``signoff sim``,
schematic). MB connects PGATE to the sink drain rather than to ground, so whatever it carries in operation is
still the sinks' current and the feed is not changed by it. It carries 6.5 nA of the 80 nA at ff_hot and
under 0.1 nA at tt, and only moves the sink drain by a few millivolts.
