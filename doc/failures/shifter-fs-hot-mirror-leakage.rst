Off LVT mirrors and input PMOS leak at fs, 70 C
==============================================

What failed
-----------
At fs, 70 C with VDDH at 1.98 V, the cross-coupled shifter drew 11.5 to 12.1 nA from VDDH while static,
against the 10 nA row, and 11.4 to 11.8 nA from VDD with IN high, against 5 nA. At VDD 0.36 V, OUT fell
0.05 us before IN crossed VDD/2, against a falling delay of 0 to 2 us.

Case
----
The shifter bench at fs, 70 C, VDD 0.36 and 0.44 V, VDDH 1.98 V (schematic), and a scratch copy of its deck
that also saved each device's drain current 19 us after each edge.

Cause
-----
The LVT PMOS has almost no threshold left at fs, 70 C. With IN high, DR follows XR through MSR to within a
millivolt of VDDH, yet the mirror MML (W 0.84, L 1) still passed 9.5 nA into XL, where MNL sinks it, and the
off switch MSL (L 0.15) let another 1.9 nA through the diode MDL. With IN low the same currents flow in MMR
and MSR. The whole VDD current went through MIP (W 1, L 1). The column only reaches 0.332 V there, so MIP sat
at 28 mV of Vsg.

The strong MIP also put the input inverter's trip point at 0.33 V, so INB rose as soon as the column began
to fall. At 0.36 V the column then takes about 0.1 us to crawl from 0.21 V down to VDD/2, and the latch had
written within that time.

Fix
---
MIP, the diodes MDL and MDR and the mirrors MML and MMR go from L 1 to L 2, with their widths unchanged. On
single devices at fs, 70 C (operating points), an off LVT PMOS of W 0.84 with 1.95 V across it passes 9.5 nA
at L 1, 5.5 nA at L 1.5 and 1.9 nA at L 2, and MIP with IN at 0.332 V passes 11.9, 7.0 and 2.8 nA. The
leakage drops much faster than the length ratio between L 1.5 and L 2, so L 2 is the shortest length that
leaves margin. The cost is MIP's pull-up at ss, 0 C, which falls from 23 to 6.9 nA, and heavier gates on DL
and DR. At ss_cold the falling delay grows from 1.12 to 1.73 us, which is now the shifter's least margin.
The switches were left at L 0.15, whose cut-off sets where XL stalls at ss_cold, and they still leak
1.9 nA at fs, 70 C. A longer switch was not tried.

The slower INB also moves the falling edge at fs, 70 C, 0.36 V to 0.06 us after IN crosses VDD/2. That
margin still rests on the column's slow tail there, which settles at 0.134 V
(doc/failures/cell-column-low-fs-low-supply.rst).

.. list-table::
   :header-rows: 1

   * - Figure (shifter bench, schematic)
     - L 1
     - L 2
   * - VDDH static with IN high / low, fs, 70 C, 0.36 V, nA
     - 11.5 / 12.1
     - 3.26 / 3.74
   * - VDDH static with IN high / low, fs, 70 C, 0.44 V, nA
     - 11.5 / 11.5
     - 3.27 / 3.27
   * - VDD current with IN high, fs, 70 C, 0.36 / 0.44 V, nA
     - 11.8 / 11.4
     - 2.80 / 2.57
   * - falling delay, fs, 70 C, 0.36 V, us
     - -0.048
     - 0.064
   * - rising / falling delay, ss_cold, us
     - 1.16 / 1.12
     - 1.27 / 1.73
   * - rising / falling delay, fs, 0 C, 0.36 V, us
     - 1.81 / 0.23
     - 1.73 / 0.82
   * - rising / falling delay, sf, 0 C, 0.36 V, VDDH 1.62 V, us
     - 1.06 / 0.60
     - 1.11 / 1.54
   * - VDDH static, ff_hot, nA
     - 3.79
     - 1.23

VDDH is 1.98 V at the fs rows. The L 2 column comes from ``signoff sim signoff/vilkey.toml shifter --corner
CORNER`` at the five corners, with ``--at temp=0,70 --at vdd=0.36,0.44 --at vddh=1.98`` at fs and ``--at
temp=0 --at vdd=0.36 --at vddh=1.62`` at sf (2026-12-23). The L 1 column comes from the same command at fs,
70 C and from ngspice runs of copies of the same decks with the L 1 netlist (2026-12-23). With L 2 every
shifter row and the four ramp rows (shifter_ramp) held at all of those points. Copies of the decks with the
same netlist also held them at sf and fs, 0 and 70 C, 0.36 and 0.44 V with VDDH at 1.8 V, at ss_cold with
VDDH at 1.98 V and at ff_hot with VDDH at 1.62 V. This was the first sizing tried.

Later change
------------
When the input inverter's NMOS was given its own p-well on IN to lower the trip point at fs
(doc/failures/shifter-trip-fs-low-supply.rst), the diodes and mirrors went back to L 1.5 to win back part of
the falling delay at ss_cold. MIP stays at L 2. At fs, 70 C, 0.36 V, VDDH 1.98 V, VDDH then draws 7.1 nA
static and VDD 3.0 nA with IN high, and the falling delay is 0.10 us (shifter bench with the column's clamp
and sink, schematic, 2026-12-23).
