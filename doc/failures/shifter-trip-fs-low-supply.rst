The shifter read a column at 90% of VDD as 0 at fs, 70 C
=========================================================

What failed
-----------
In scratch reads of the whole macro at fs, 70 C, VDD 0.36 V, VDDH 1.98 V (read bench deck, extracted tile,
samples 1 and 2, 2026-12-23), 6 bits of 64 read 0 where their cells read 1. Their columns stood at 0.326 V,
90% of VDD. A shifter held at fixed inputs (scratch deck, schematic) switched to 1 only above 0.85 to
0.90 VDD at fs, 0 C and 70 C, 0.36 V, with either the L 1 or the L 2 sizing of the shifter.

Cause
-----
A column that reads 1 at fs, 70 C does not reach VDD. Each of the seven disabled cells on it leaks from the
column into its pull-up stack, whose top is held at VSS, about 110 nA at fs, 70 C, 0.36 V, against some
2.6 uA of the enabled cell's pull-up. The latch flips where the input pair's two currents cross, which is
within a few tens of millivolts of the input inverter's trip point, and with a fast LVT PMOS over a slow LVT
NMOS that trip point sat at 0.81 to 0.87 VDD.

Fix
---
MIN, the input inverter's NMOS, now sits in its own p-well tied to IN. When IN is high the forward-biased
well strengthens the pull-down and moves the trip point down, and when IN is low the well is at VSS and
the device leaks as before. This recentres the trip point over the skewed corners (DC sweeps, schematic,
trip point as a fraction of VDD):

.. list-table::
   :header-rows: 1

   * - Case
     - Well at VSS
     - Well on IN
   * - fs, 70 C, 0.36 V
     - 0.81
     - 0.73
   * - fs, 0 C, 0.36 V
     - 0.80
     - 0.71
   * - tt
     - 0.58
     - 0.51
   * - sf, 0 C, 0.36 V
     - 0.36
     - 0.33

A weaker MIP or a wider MIN moves it as well, but both slow INB's rise and the falling delay at ss_cold,
which the L 2 sizing had already brought to 1.73 us. The diodes and mirrors went back from L 2 to L 1.5,
which keeps VDDH at 7.1 nA static at fs, 70 C, 0.36 V (against 10) and gives a falling delay of 1.73 us at
ss_cold in the shifter bench with the column's clamp and sink in place (1.63 us without them). With these
sizes the scratch reads at fs, 0 and 70 C, 0.36 V read all 64 bits in both samples.

The falling delay no longer sets how fast DOUT returns to 0 between rows. RST, driven by the column block's
IDLE, pulls XR low while no row is enabled, and in the scratch reads every DOUT fell within 25 ns of ROW_EN
at tt, ss_cold, ff_hot, sf, 0 C, 0.36 V and fs, 70 C, 0.36 V.
