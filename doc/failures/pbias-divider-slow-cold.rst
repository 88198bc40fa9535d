VDD/2 divider settles slowly at ss_cold
=======================================

What failed
-----------
The first divider of vilkey_pbias was two LVT NMOS diodes of W 1, L 3, sized for about 1 nA at ff_hot. At
ss_cold they carry 5.5 pA, and in a scratch copy of ``benches/pbias.sp`` the start-up from VBP at VDDH took
178 us at ss_cold against the 150 us of bias_startup.

Cause
-----
The divider's current spreads by a factor of about 200 from ss_cold to ff_hot, because both devices sit at
VDD/2 in weak inversion. At ss_cold the divider node has a conductance of a fraction of a nanosiemens against
tens of femtofarads of gate capacitance, so its time constant is about a hundred microseconds. During start-up
the amplifier's tail node rises by about 1 V and pulls the divider node through the input device's gate
capacitance, and the divider must then restore VDD/2 within the 2 mV band.

Fix
---
The divider is now W 4, L 1. Its current goes with W / L and its capacitance with W L, so a short and wide
device gives the most current for its capacitance.
It draws 0.57 nA at tt, 38 pA at ss_cold and 8.6 nA at ff_hot, and ss_cold settles in 104 us
(``signoff sim``, schematic). Its mismatch moves VDD/2 by about 2 mV at one sigma.
