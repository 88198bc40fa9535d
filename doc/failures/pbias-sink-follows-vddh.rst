Feed follows VDDH through the sink's drain
==========================================

What failed
-----------
In the first feed of vilkey_pbias the eight LVT sinks on VBN pulled straight from the PMOS diode, so their drain
sat at VDDH minus the diode's Vsg (0.58 V at ss_cold, 0.81 V at ss, 27 C, 0.40 V, 1.09 V at ff_hot). In a
scratch copy of ``benches/pbias.sp``, run with the kit's models in signoff's ngspice mode, the row current went
from 90.1 nA at ss, 27 C, 0.40 V, 1.80 V to 83.6 nA at ss_cold (-7.2%), and from 92.5 nA at ff, 27 C, 0.40 V,
1.80 V to 99.0 nA at ff_hot (+7.0%). The trim is chosen at 0.40 V and 27 C, so this drift is left in the row
current, and we aim at 2% or less.

Cause
-----
The W 9.4, L 2 LVT sink has a strong drain-induced barrier lowering. A DC sweep of the eight sinks at tt gave
79.8 nA at 0.3 V and 105.0 nA at 1.3 V of drain voltage, about 2.8% per 0.1 V. Between the trim point and the
corner VDDH moves by 0.18 V and the diode's Vsg moves with temperature, so the drain moves by 0.2 to 0.25 V.

Fix
---
An LVT cascode (MC, W 1.68, L 2) now sits between the sinks and the diode. Its gate (CASCODE) is the replica row diode
with a second diode (MT, W 0.42, L 2) stacked on it in the quarter copy's path. MT and MC run at the same current
density with their sources at about the same voltage, so the sink drain sits near VGR (0.24 to 0.35 V over the
corners) and no longer follows VDDH. The feed now drifts by -1.0% from ss, 27 C to ss_cold and by +1.3% from
ff, 27 C to ff_hot (``signoff sim`` of ``benches/pbias.sp``, schematic). What is left is mostly the sink
against the reference's diode over temperature, since one sink unit alone moves by -0.8% and +1.1%.
