Idle FEED kicks the feed mirror at every enable
===============================================

What failed
-----------
With no row enabled, FEED rose to VDDH and its four PMOS copies fell into triode. At the next enable a scratch
copy of ``benches/pbias.sp`` showed 26 fC dumped into the 0.5 pF row line at tt, PGATE pulled down by 19 mV and
VBP moved by 2.6 mV at tt and 3.3 mV at ss_cold, just when the enabled row's cells start to decide.

Cause
-----
A PMOS in triode couples its whole channel to the drain. When FEED falls from VDDH to the row's VGN, the
channel charge of the four copies goes into PGATE, which is common to the quarter copy and the amplifier's tail.
The replica's gate line VGR then rises for a few microseconds and the loop pulls VBP down.

Fix
---
Two stacked nfet_01v8 diodes (MK1 and MK0, W 1, L 0.5) now clamp FEED to VSS. They hold an idle FEED at 1.06 to
1.29 V over the corners, so the copies stay saturated, and at the row's 0.24 to 0.35 V they take less than
0.05 nA of the feed. The dump is now 5 to 10 fC (10 to 21 mV on 0.5 pF) and the VBP kick at enable 0.09 to
0.18 mV (``signoff sim``, schematic). The clamp carries the 80 nA while no row is enabled, which is the current
that the feed draws anyway while a row reads.
