Headroom
========

Every fixed current in vilkey is set from VBN, the gate line of the reference's LVT NMOS diode, because the
LVT NMOS moves about 0.11 V in Vgs over the corners at a fixed current density while the LVT PMOS moves about
0.35 V. The only PMOS on the 0.4 V rail that carries a set current is the cell's, and its gate line VBP is
regulated instead of fixed. The row feed runs from VDDH, so the 80 nA into a row never depends on the 0.4 V
rail's headroom.

The tables give Vgs and Vds of the devices that carry a set current, at trim code 8 with 20 nA into IREF,
without mismatch. The figures come from ``signoff sim signoff/vilkey.toml BENCH --corner CORNER`` on the
schematic: ``reference`` for the reference diode, ``rowbias`` (with a stand-in 80 nA feed from VDDH) for the
row diode and its switch, and ``pbias`` for the feed and the bias loop. The row diode's and switch's figures
are from runs of 2026-12-23 on the extracted row bias mirror (W 16, nf 2, drawn); the others are from the
schematic.

Reference and row
-----------------

.. list-table::
   :header-rows: 1

   * - Device
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - reference diode (LVT, W 15, L 2) and trim units (LVT, W 2, L 12)
     - Vgs = Vds (V)
     - 0.268
     - 0.318
     - 0.201
     - 0.240
     - 0.296
   * - row diode (LVT, W 16, L 2, nf 2), 80 nA
     - Vgs = Vds (V)
     - 0.322
     - 0.368
     - 0.262
     - 0.294
     - 0.351
   * - feed switch (nfet_01v8, W 0.42, L 0.5, gate at VDDH)
     - Vds (mV)
     - 0.61
     - 0.92
     - 0.50
     - 0.55
     - 0.69

The row diode's Vgs is also the Vgs of every cell NMOS of the enabled row. The cell NMOS sits at the pair's
balance point with its drain and body near VDD/2, so it stays in saturation (Vds of at least 4 Ut) down to
0.36 V.

Feed and bias loop
------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - feed sinks (eight LVT, W 9.4, L 2, on VBN)
     - Vds (V)
     - 0.303
     - 0.354
     - 0.240
     - 0.269
     - 0.338
   * - feed cascode (LVT, W 1.68, L 2)
     - Vds (V)
     - 0.514
     - 0.224
     - 0.847
     - 0.508
     - 0.521
   * - FEED copies (pfet_01v8, W 2, L 8, four)
     - Vsd (V), a row enabled
     - 1.50
     - 1.28
     - 1.75
     - 1.53
     - 1.47
   * - amplifier tail (pfet_01v8, W 2, L 8, four)
     - Vsd (V)
     - 0.623
     - 0.404
     - 0.871
     - 0.582
     - 0.664
   * - VBP
     - V
     - 0.415
     - 0.197
     - 0.665
     - 0.253
     - 0.579

The cascode holds the sinks' drains near the replica row diode's voltage, so the sinks see the same Vds as
the reference diode to within about 50 mV at every corner. The narrowest margin is the cascode's 0.22 V at
ss_cold, about eight Ut. VBP at the crossings runs from 0.108 V (sf, 0 C, 0.36 V, lowest of five mismatch
samples) to 0.733 V (fs, 70 C, 0.44 V), inside the amplifier's output range (doc/crossings.rst).
