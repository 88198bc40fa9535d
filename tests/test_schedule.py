import subprocess
import sys
from pathlib import Path

import pytest

from vilkey.schedule import HIGH_US, READ_STOP_US, ROWS, SLOT_US, enable_points, enable_us, pwl

ROOT = Path(__file__).resolve().parent.parent


def test_rows_follow_each_other():
    assert enable_us(0) == pytest.approx(2.0)
    assert enable_us(7) == pytest.approx(156.0)
    assert enable_us(1) - enable_us(0) == pytest.approx(SLOT_US)
    # the last row falls inside the read
    assert enable_us(ROWS - 1) + HIGH_US < READ_STOP_US


def test_enable_points_of_row_one():
    points = enable_points(1, 1.8)
    assert [time for time, _ in points] == pytest.approx([0, 24, 24.01, 44, 44.01])
    assert [level for _, level in points] == [0, 0, 1.8, 1.8, 0]


def test_pwl_text():
    assert pwl(enable_points(0, "{vddh}")) == "0 0 2u 0 2.01u {vddh} 22u {vddh} 22.01u 0"


def test_committed_stimulus_is_generated(tmp_path):
    copy = tmp_path / "benches"
    copy.mkdir()
    (tmp_path / "model").symlink_to(ROOT / "model")
    script = copy / "make_stimulus.py"
    script.write_text((ROOT / "benches" / "make_stimulus.py").read_text())
    subprocess.run([sys.executable, str(script)], check=True)
    assert (copy / "stimulus.sp").read_text() == (ROOT / "benches" / "stimulus.sp").read_text()
