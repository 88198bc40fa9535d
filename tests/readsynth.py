"""Synthetic waveforms of a whole read, for the readout tests."""

import numpy as np

from vilkey.readout import COLUMNS, ROWS, cell_node
from vilkey.waveforms import Waveforms

VDD = 0.4
VDDH = 1.8
SLOT = 22e-6
STEP = 0.05e-6


def enable_time(row):
    return SLOT * row + 2e-6


def build(bits, dout_delay=3e-6, row_current=80e-9, rail_current=200e-9, overrides=None):
    """bits[row][column]; cells settle at 1 us, DOUT follows each enable after dout_delay."""
    time = np.arange(0, SLOT * ROWS + 2.5e-6 + STEP / 2, STEP)
    vectors = {"vdd": np.full_like(time, VDD), "vddh": np.full_like(time, VDDH)}
    vectors["i(vvssr)"] = np.full_like(time, row_current)
    vectors["i(vvdd)"] = np.full_like(time, -rail_current)
    for row in range(ROWS):
        start = enable_time(row)
        vectors[f"row_en{row}"] = np.where((time >= start) & (time < start + 20e-6), VDDH, 0.0)
        for column in range(COLUMNS):
            high = bits[row][column]
            active = (time >= start + 1e-6) & (time < start + 20.5e-6)
            node_a = np.where(active, VDD if high else 0.0, 0.0)
            node_b = np.where(active, 0.0 if high else VDD, 0.0)
            vectors[cell_node(row, column, "a")] = node_a
            vectors[cell_node(row, column, "b")] = node_b
    for column in range(COLUMNS):
        dout = np.zeros_like(time)
        level = 0.0
        for index, moment in enumerate(time):
            for row in range(ROWS):
                if moment >= enable_time(row) + dout_delay:
                    level = VDDH * bits[row][column]
            dout[index] = level
        vectors[f"dout{column}"] = dout
    if overrides:
        for name, function in overrides.items():
            vectors[name] = function(time, vectors[name])
    return Waveforms(time, vectors)


def pattern(seed=3):
    generator = np.random.default_rng(seed)
    return generator.integers(0, 2, size=(ROWS, COLUMNS)).tolist()
