Crossings
=========

CI reads the macro at five corners. The specification's ranges allow more combinations, so each block's
shortest bench was also run once at sf and fs at 0.36 and 0.44 V and at 0 and 70 C, at ss_cold with the
passives' low corner and at ff_hot with their high corner, and the shifter at fs, 0 C, 0.36 V with VDDH at
1.98 V. The runs come from ``make crossings`` on this tree (``signoff sim benches/crossings.toml BENCH ...``,
schematic, the cell bench with five mismatch samples of eight cells, the others without mismatch except the
VBP floor), and ``build/crossings/rows.txt`` collects every row they printed. The shifter was replaced on
2026-12-23 (doc/failures/shifter-detector-read-cpu.rst), and its rows below come from a rerun of the
shifter's part of ``make crossings`` that day. Rows that the configuration
holds at typical alone (cell_supply, pbias_vdd) are printed at every crossing too and are not repeated here.

What holds
----------

Every row of the reference (trim law), the row bias mirror and the bias loop holds at every crossing. The
worst cases are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst crossing
     - Value
     - Row's bound
   * - row current at code 8 (reference)
     - fs, 0 C, 0.36 V
     - 77.5 nA
     - 60 to 100 nA
   * - phase margin of the bias loop
     - fs, 0 C, 0.44 V
     - 69.6 deg
     - at least 45 deg
   * - bias start-up
     - ss_cold with low passives
     - 103 us
     - at most 150 us
   * - VBP floor, five samples
     - sf, 0 C, 0.36 V
     - 0.108 V
     - at least 0.1 V
   * - row line settling
     - ss_cold with low passives
     - 0.79 us
     - at most 2 us
   * - cell settling, five samples
     - ss_cold with low passives
     - 10.7 us
     - at most 13 us
   * - cell ones, five samples of eight
     - every crossing
     - 50 to 52.5%
     - 40 to 60%
   * - shifter rise and fall delay
     - fs, 0 C, 0.36 V, VDDH 1.98 V
     - 1.81 us rising, 0.23 us falling
     - 0 to 2 us

What fails
----------

Every failure is at a skewed process corner, most of them at fs, where the LVT PMOS is fast and the LVT
NMOS slow, cold or starved at 0.36 V. They are listed in ``signoff/pending`` as ``crossing-fs-low-supply``.

.. list-table::
   :header-rows: 1

   * - Block
     - Case
     - What happens
   * - cell
     - fs, 0 C and 70 C, 0.36 V
     - The column of a cell that reads 0 floats up: the idle pull-up stacks on the column leak more than the
       enabled W 8 pull-down sinks (cell_column 20 us, column lag 15.7 us). The cells themselves settle, the
       slowest in 15.1 us at fs, 70 C, 0.36 V against the row's 13 us
       (doc/failures/cell-column-low-fs-low-supply.rst).
   * - cell
     - sf, 0 C, 0.36 V
     - A column follows its cell 2.4 us late, against the 2 us that the row holds at ss_cold.
   * - shifter
     - fs, 70 C, 0.36 V and 0.44 V
     - The fast LVT PMOS leak. VDDH draws 10.9 to 11.4 nA while static against 10 nA, the input inverter
       draws 11.4 to 11.8 nA from VDD against 5 nA, and at 0.36 V OUT falls 0.04 us before IN crosses VDD/2.

None of these was read in the whole macro, so whether a DOUT is wrong there has not been run.
