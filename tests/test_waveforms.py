from pathlib import Path

import numpy as np
import pytest

from vilkey.waveforms import WaveformError, Waveforms, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_branch_currents():
    waves = read_wrdata(CASES / "wrdata_small.txt")
    assert waves.at("a", 1.5e-6) == pytest.approx(0.3)
    assert waves.at("i(vvdd)", 0.5e-6) == pytest.approx(-2e-7)
    assert "vdd" in waves and "b" not in waves


def test_mean_is_time_weighted():
    waves = read_wrdata(CASES / "wrdata_small.txt")
    # -1e-7 to -3e-7 over the first microsecond, then flat at -3e-7
    assert waves.mean("i(vvdd)", 0.0, 2e-6) == pytest.approx(-2.5e-7)
    assert waves.mean("i(vvdd)", 1e-6, 2e-6) == pytest.approx(-3e-7)


def test_rising_crossing_skips_a_falling_edge():
    time = np.linspace(0, 4e-6, 401)
    wave = np.where(time < 1e-6, 1.8, np.where(time < 3e-6, 0.0, 1.8))
    waves = Waveforms(time, {"en": wave})
    assert waves.rising_crossing("en", 0.9) == pytest.approx(3e-6, abs=2e-8)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_line.txt", "no_such_file.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_missing_vector_and_window_fail():
    waves = read_wrdata(CASES / "wrdata_small.txt")
    with pytest.raises(WaveformError):
        waves.vector("dout0")
    with pytest.raises(WaveformError):
        waves.at("a", 5e-6)
    with pytest.raises(WaveformError):
        waves.mean("a", 1e-6, 1e-6)
