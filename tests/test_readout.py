import numpy as np
import pytest

import readsynth
from vilkey.readout import read_rows
from vilkey.waveforms import WaveformError


def expected_word(bits):
    return sum(bit << (8 * row + column) for row, line in enumerate(bits) for column, bit in enumerate(line))


def test_known_read():
    bits = readsynth.pattern()
    read = read_rows(readsynth.build(bits, dout_delay=3e-6))
    assert read.bits_read() == 64
    assert all(read.settled())
    assert read.word() == expected_word(bits)
    # DOUT of a column that does not change between rows counts as valid at once
    assert read.dout_valid_time() == pytest.approx(3e-6, abs=0.1e-6)


def test_word_bit_order():
    bits = [[0] * 8 for _ in range(8)]
    bits[1][2] = 1
    read = read_rows(readsynth.build(bits))
    assert read.word() == 1 << 10


def test_currents_and_signs():
    read = read_rows(readsynth.build(readsynth.pattern(), row_current=80e-9, rail_current=250e-9))
    assert read.rows[0].row_current == pytest.approx(80e-9)
    assert read.rows[0].rail_current == pytest.approx(250e-9)


def test_stale_dout_fails():
    bits = [[0] * 8 for _ in range(8)]
    for row in range(2, 7):
        bits[row][4] = 1
    start = readsynth.enable_time(7)

    def stuck(time, dout):
        # the column should fall for row 7 but stays high
        return np.where(time >= start, readsynth.VDDH, dout)

    read = read_rows(readsynth.build(bits, overrides={"dout4": stuck}))
    assert read.bits_read() == 63
    with pytest.raises(WaveformError):
        read.dout_valid_time()


def test_glitch_counts_from_its_end():
    bits = [[1] * 8 for _ in range(8)]
    start = readsynth.enable_time(5)

    def glitch(time, dout):
        return np.where((time >= start + 5e-6) & (time < start + 7e-6), 0.0, dout)

    read = read_rows(readsynth.build(bits, dout_delay=1e-6, overrides={"dout2": glitch}))
    assert read.dout_valid_time() == pytest.approx(7e-6, abs=0.1e-6)


@pytest.mark.parametrize("late_row", [1, 6])
def test_latest_row_wins_in_either_order(late_row):
    bits = [[row % 2] * 8 for row in range(8)]
    start = readsynth.enable_time(late_row)

    def late(time, dout):
        return np.where((time >= start) & (time < start + 9e-6), 1 - dout / readsynth.VDDH, dout / readsynth.VDDH) * readsynth.VDDH

    read = read_rows(readsynth.build(bits, dout_delay=2e-6, overrides={"dout0": late}))
    assert read.dout_valid_time() == pytest.approx(9e-6, abs=0.1e-6)


def test_unsettled_cell_is_not_read():
    bits = readsynth.pattern()
    start = readsynth.enable_time(3)

    def middle(time, node):
        return np.where(time >= start + 1e-6, 0.2, node)

    path = "xdut.xarray.xt0_1.xc3_1_a"
    read = read_rows(readsynth.build(bits, overrides={path: middle}))
    assert read.settled().count(False) == 1
    assert read.bits_read() == 63


def test_missing_cell_vector_fails():
    waves = readsynth.build(readsynth.pattern())
    del waves.vectors["xdut.xarray.xt1_1.xc0_0_b"]
    with pytest.raises(WaveformError):
        read_rows(waves)


# extra DOUT edges

def test_clean_read_has_no_extra_edges():
    read = read_rows(readsynth.build(readsynth.pattern(), dout_delay=3e-6))
    assert read.dout_extra_edges() == 0


def pulse(start, stop, high=True):
    level = readsynth.VDDH if high else 0.0

    def change(time, dout):
        return np.where((time >= start) & (time < stop), level, dout)
    return change


def test_three_edges_in_an_enable_count_two():
    bits = [[0] * 8 for _ in range(8)]
    bits[3][1] = 1
    start = readsynth.enable_time(3)
    # up at 4 us, down at 6 us, up again at 8 us where the clean DOUT rises
    read = read_rows(readsynth.build(bits, dout_delay=8e-6, overrides={"dout1": pulse(start + 4e-6, start + 6e-6)}))
    assert read.dout_extra_edges() == 2
    assert sum(read.rows[3].extra_edges) == 2
    assert read.rows[3].extra_edges[1] == 2


def test_one_edge_in_an_enable_counts_none():
    bits = [[0] * 8 for _ in range(8)]
    bits[3][1] = 1
    read = read_rows(readsynth.build(bits, dout_delay=8e-6))
    assert read.dout_extra_edges() == 0


def test_pulse_in_the_gap_counts_one():
    bits = [[0] * 8 for _ in range(8)]
    gap = readsynth.enable_time(2) + 20e-6
    read = read_rows(readsynth.build(bits, overrides={"dout6": pulse(gap + 0.5e-6, gap + 0.6e-6)}))
    assert read.dout_extra_edges() == 1
    assert read.rows[2].extra_edges[6] == 1


def test_return_to_zero_in_the_gap_is_clean():
    # DOUT falls in each gap and rises once in the next enable
    bits = [[1] * 8 for _ in range(8)]

    def return_to_zero(time, dout):
        low = np.zeros_like(time, dtype=bool)
        for row in range(8):
            gap = readsynth.enable_time(row) + 20e-6
            low |= (time >= gap + 1e-6) & (time < gap + 2e-6 + 3e-6)
        return np.where(low, 0.0, dout)

    read = read_rows(readsynth.build(bits, overrides={"dout0": return_to_zero}))
    assert read.dout_extra_edges() == 0


@pytest.mark.parametrize("rows", [(1, 6), (6, 1)])
def test_extra_edges_add_over_rows_in_either_order(rows):
    bits = [[0] * 8 for _ in range(8)]
    first, second = rows
    three = readsynth.enable_time(first)
    two = readsynth.enable_time(second)
    overrides = {"dout5": lambda time, dout: pulse(two + 2e-6, two + 3e-6)(time, pulse(three + 2e-6, three + 3e-6)(
        time, pulse(three + 5e-6, three + 6e-6)(time, dout)))}
    read = read_rows(readsynth.build(bits, overrides=overrides))
    assert read.rows[first].extra_edges[5] == 3
    assert read.rows[second].extra_edges[5] == 1
    assert read.dout_extra_edges() == 4


def test_read_that_stops_before_the_last_gap_fails():
    waves = readsynth.build(readsynth.pattern())
    keep = waves.time < readsynth.enable_time(7) + 21e-6
    waves.time = waves.time[keep]
    waves.vectors = {name: vector[keep] for name, vector in waves.vectors.items()}
    with pytest.raises(WaveformError):
        read_rows(waves)


def test_missing_dout_vector_fails():
    waves = readsynth.build(readsynth.pattern())
    del waves.vectors["dout3"]
    with pytest.raises(WaveformError):
        read_rows(waves)
