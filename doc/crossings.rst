Crossings
=========

CI reads the macro at five corners. The specification's ranges allow more combinations, so each block's
shortest bench was also run once at sf and fs at 0.36 and 0.44 V and at 0 and 70 C, at ss_cold with the
passives' low corner and at ff_hot with their high corner, and the shifter at fs, 0 C, 0.36 V with VDDH at
1.98 V. The runs come from ``make crossings`` on this tree (``signoff sim benches/crossings.toml BENCH ...``,
schematic, the cell bench with five mismatch samples of eight cells, the others without mismatch except the
VBP floor), and ``build/crossings/rows.txt`` collects every row they printed. The shifter, the shifter's
slow-ramp bench and the cell bench were rerun on 2026-12-23 after the column block (vilkey_colhold) and the
shifter's reset and input well were added, and their rows below come from that rerun. Rows that the
configuration holds at typical alone (cell_supply, pbias_vdd) are printed at every crossing too and are not
repeated here.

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
     - fs, 70 C, 0.36 V
     - 10.8 us
     - at most 13 us
   * - cell ones, five samples of eight
     - every crossing
     - 57.5 to 62.5%
     - 40 to 60% over the row's 20 samples
   * - zero and one columns (cell_column), five samples
     - fs, 70 C, 0.36 V
     - 11.2 us
     - at most 15 us
   * - shifter rise and fall delay
     - fs, 0 C, 0.36 V, VDDH 1.98 V
     - 1.71 us rising, 0.72 us falling
     - 0 to 2 us
   * - shifter static VDDH current
     - fs, 70 C, 0.36 V
     - 6.8 nA
     - at most 10 nA
   * - shifter input current from VDD
     - fs, 70 C, 0.36 V
     - 3.0 nA
     - at most 5 nA
   * - shifter slow ramps, one OUT edge each
     - every crossing
     - 1 crossing on each of the four ramps
     - exactly 1

The first five mismatch samples hold 25 ones among their 40 cells at every corner and crossing, the same
bits with the old and the new column loads, so the cell ones figure above is the sampling of five runs.

What fails
----------

.. list-table::
   :header-rows: 1

   * - Block
     - Case
     - What happens
   * - cell
     - sf, 0 C, 0.36 V
     - A column follows its cell up to 3.57 us late, against the 2 us that the row holds at ss_cold. The slow
       PMOS pull-up (8 nA at half VDD) charges the column, which now carries the real shifter input and the
       column block, as in the macro.
   * - read of the whole macro
     - sf, 0.44 V, 70 C, VDDH 1.98 V
     - The DOUT of a bit that reads 0 can pulse high before its cell decides, while both of the cell's nodes
       sit near its balance point and its output stage drives the column high; the word at the 20 us sample
       is right. This case comes from a read of the whole macro on the extracted tile, cell and row bias
       mirror with two mismatch samples, not from ``make crossings``; it was not rerun for this page, and
       no CI row reads the macro at sf above 27 C.

The crossing failures that the first runs found at fs with VDD at 0.36 V are mended: the column of a cell
that reads 0 no longer floats up (doc/failures/cell-column-low-fs-low-supply.rst), and the shifter's
leakage and negative falling delay at fs, 70 C are gone (doc/failures/shifter-fs-hot-mirror-leakage.rst).
The whole macro is now read at fs, 0.36 V, 0 and 70 C with VDDH at 1.98 V and at sf, 0.36 V, 0 C with VDDH
at 1.62 V by own rows in CI (read_fs_low_supply, read_sf_low_supply and their dout_valid and one-edge rows).
