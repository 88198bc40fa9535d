Drain leakage into INB made the input current negative
======================================================

What failed
-----------
With MNFU's well on INB, vdd_input_low_na at ss_cold came out at -0.00037 nA. A row with a maximum alone fails
a negative figure.

Case
----
ss_cold, IN low. TU sits at VDDH, INB at VDD and MNFU is on.

Cause
-----
MNFU's drain was TU itself, at VDDH, and its drain leakage (GIDL) flowed into the well, which is INB, and out
through the inverter's PMOS into VDD. At 0 C this was larger than the small currents that VDD supplies.

Fix
---
MNFU sits between two arm devices on Y, so while idle its drain is no longer held at VDDH and its source
diode stays off. vdd_input_low_na is now 0.0022 nA at ss_cold.
