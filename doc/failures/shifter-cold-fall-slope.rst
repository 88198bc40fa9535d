The falling delay at ss_cold follows the column's slope
=======================================================

What failed
-----------
With the cell's driver on the column, the second cut's first version took 4.6 us from IN at VDD/2 to OUT at
VDDH/2 on the falling edge at ss_cold, against 2 us.

Case
----
benches/shifter.sp at ss_cold. The column falls at about 0.04 V/us, so IN needs about 2 us to go from
VDD/2 to 0.1 V.

Cause
-----
Near VDD/2 every LVT device of the input carries only about 1/230 of its full current at 0 C, and that
current grows by e for every 0.85 us of the ramp. The 0.4 V inverter's PMOS cannot be made stronger,
because its leakage with IN high is the input current at ff_hot (limit 5 nA), and a source-driven NMOS on
IN is slower still because of its body effect. INB took about 3 us to rise and MNFU another 0.8 us to pull
TU down.

Fix
---
The inverter's PMOS has its well on IN, so its threshold drops as IN falls while its leakage with IN high is
unchanged, and MNFU has its well on INB. The input devices were cut to the smallest that work, which also
lightens the column. The falling delay at ss_cold is now 1.66 us, and 1.42 to 1.90 us over five mismatch
samples, which include the driver's own mismatch.
