Headroom
========

Every fixed current in vilkey is set by an LVT NMOS on VBN, because the LVT PMOS moves about 0.33 V in
Vsg over the corners at a fixed current density while the LVT NMOS moves 0.14 V. The tables below give
Vgs and Vds of every fixed-current device at the five corners. All figures come from the block benches
on the schematic, at trim code 8 with 20 nA into IREF, in runs of ``signoff sim`` on private
configurations that hold the same corners as ``signoff/vilkey.toml``.

Reference and row bias mirror
-----------------------------

From ``benches/reference.sp`` and ``benches/rowbias.sp``, without mismatch. Each leg is loaded by an LVT
PMOS diode (W = 40, L = 0.35) in place of the cell's Mp1.

.. list-table::
   :header-rows: 1

   * - Device
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - reference diode (W = 15, L = 2)
     - Vgs = Vds (V)
     - 0.268
     - 0.318
     - 0.201
     - 0.240
     - 0.296
   * - trim units (W = 2, L = 12), when switched in
     - Vgs = Vds (V)
     - 0.268
     - 0.318
     - 0.201
     - 0.240
     - 0.296
   * - row legs (W = 9.4, L = 2)
     - Vgs (V)
     - 0.268
     - 0.318
     - 0.202
     - 0.241
     - 0.296
   * - row legs
     - Vds (V)
     - 0.355
     - 0.176
     - 0.439
     - 0.232
     - 0.398
   * - leg switches
     - Vds (mV)
     - 0.08
     - 0.08
     - 0.08
     - 0.07
     - 0.10
   * - row legs
     - current (nA)
     - 10.02
     - 9.09
     - 10.62
     - 9.76
     - 9.99

The legs stay in weak-inversion saturation at every corner. The tightest case is ss_cold, at 0.176 V or
about 7.5 Ut. The leg current still follows its Vds (9.1 nA at ss_cold against 10.6 nA at ff_hot), because
the reference diode runs at Vds = Vgs. The trim search at 0.40 V, 27 C takes out the process part of that,
but not the supply and temperature part.

Bit cell
--------

From ``benches/cell.sp``, 20 us after enable, over 20 mismatch samples at each corner. Mp1 carries the row
leg's current, and the leg is the row bias mirror's device behind its 1.8 V switch, so these are the cell's
two fixed-current devices. The leg's Vds is read below its switch, whose drop is under 0.05 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Mp1 Vsg = Vsd (mV)
     - leg Vgs (mV)
     - leg Vds (mV)
   * - tt
     - 0.40
     - 49 to 70
     - 266 to 271
     - 330 to 351
   * - ss_cold
     - 0.36
     - 202 to 230
     - 315 to 320
     - 130 to 158
   * - ff_hot
     - 0.44
     - 1.3 to 2.1
     - 199 to 204
     - 438 to 439
   * - sf
     - 0.40
     - 212 to 240
     - 238 to 243
     - 160 to 188
   * - fs
     - 0.40
     - 1.6 to 2.6
     - 294 to 299
     - 397 to 398

Mp1 is ten units of W = 0.5, L = 0.35, sized so that the leg keeps at least 130 mV (about 5.5 Ut at 0 C) at
ss_cold and sf. The same width leaves Mp1 at 1 to 3 mV at ff_hot and fs, far below 3 Ut, so it acts as a
resistor there and Mp2 does not copy its current. In that bench every sample read 1 at ss_cold, ff_hot,
sf and fs (doc/failures/fast-pmos-copy.rst). These figures were taken before the Mp2 header and the stronger output
pull-down were added, neither of which carries a fixed current.

Level shifter
-------------

From ``benches/shifter.sp`` with IN high and settled. Only the bias branch of the current limit carries a
fixed current: the diode MPD (pfet_01v8, W = 0.42, L = 2) on VB over three LVT NMOS (W = 0.42, L = 20)
in series with their gates on VDD. The limit devices share VB and carry current only while a node switches.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - VDDH (V)
     - MPD Vsg = Vsd (V)
     - stack Vgs (V)
     - stack Vds (V)
     - VDDH static (nA)
   * - tt
     - 0.40
     - 1.80
     - 0.686
     - 0.40
     - 1.114
     - 0.66
   * - ss_cold
     - 0.36
     - 1.62
     - 0.640
     - 0.36
     - 0.980
     - 0.33
   * - ff_hot
     - 0.44
     - 1.98
     - 0.698
     - 0.44
     - 1.282
     - 4.56
   * - sf
     - 0.40
     - 1.80
     - 0.785
     - 0.40
     - 1.016
     - 1.38
   * - fs
     - 0.40
     - 1.80
     - 0.586
     - 0.40
     - 1.214
     - 0.30

The stack keeps at least 0.98 V across its three devices, so each stays saturated. Its Vgs is the rail
itself, so the limit tracks the strength of the LVT input pair.
