import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.4
VDDH = 1.8
DRIVE = [(0, 0), (5e-6, 0), (15e-6, VDD), (35e-6, VDD), (45e-6, 0), (65e-6, 0), (165e-6, VDD), (185e-6, VDD),
         (285e-6, 0), (305e-6, 0)]


def output(toggles, high=VDDH, edge=20e-9):
    """OUT starting low and switching rail at each toggle time."""
    points = [(0.0, 0.0)]
    level = 0.0
    for moment in toggles:
        points.append((moment, level))
        level = high - level
        points.append((moment + edge, level))
    points.append((1.0, level))
    return points


def write_ramp(path, toggles, high=VDDH, drive=DRIVE, stop=305e-6, garble=False):
    time = np.union1d(np.linspace(0, stop, 6101), [moment + shift for moment in toggles for shift in (0, 20e-9)])
    time = time[time <= stop]
    ramp = np.interp(time, *zip(*drive))
    out = np.interp(time, *zip(*output(toggles, high)))
    lines = ["time v(ramp) v(in) v(out) v(vdd) v(vddh)"]
    for moment, drive_value, out_value in zip(time, ramp, out):
        lines.append(f"{moment:.9e} {drive_value:.7e} {drive_value:.7e} {out_value:.7e} {VDD:.7e} {VDDH:.7e}")
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "shifter_ramp_post.py")], env=environment,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: int(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_one_edge_on_each_ramp(tmp_path):
    write_ramp(tmp_path / "ramp.txt", [12e-6, 40e-6, 130e-6, 230e-6])
    assert figures(run(tmp_path)) == {"rise_10us_edges": 1, "fall_10us_edges": 1, "rise_100us_edges": 1,
                                      "fall_100us_edges": 1}


def test_three_edges_counted_in_their_own_window(tmp_path):
    # three on the falling 10 us ramp and three on the rising 100 us ramp
    write_ramp(tmp_path / "ramp.txt", [12e-6, 38e-6, 39e-6, 41e-6, 100e-6, 101e-6, 140e-6, 230e-6])
    assert figures(run(tmp_path)) == {"rise_10us_edges": 1, "fall_10us_edges": 3, "rise_100us_edges": 3,
                                      "fall_100us_edges": 1}


def test_three_edges_on_the_other_ramps(tmp_path):
    write_ramp(tmp_path / "ramp.txt", [7e-6, 8e-6, 9e-6, 40e-6, 130e-6, 200e-6, 201e-6, 202e-6])
    assert figures(run(tmp_path)) == {"rise_10us_edges": 3, "fall_10us_edges": 1, "rise_100us_edges": 1,
                                      "fall_100us_edges": 3}


def test_an_edge_after_the_ramp_counts_until_the_next_ramp(tmp_path):
    # the first edge comes after its ramp, the second just after the next ramp starts
    write_ramp(tmp_path / "ramp.txt", [34e-6, 35.1e-6, 130e-6, 230e-6])
    assert figures(run(tmp_path)) == {"rise_10us_edges": 1, "fall_10us_edges": 1, "rise_100us_edges": 1,
                                      "fall_100us_edges": 1}
    write_ramp(tmp_path / "ramp.txt", [12e-6, 30e-6, 36e-6, 40e-6, 130e-6, 230e-6])
    assert figures(run(tmp_path)) == {"rise_10us_edges": 2, "fall_10us_edges": 2, "rise_100us_edges": 1,
                                      "fall_100us_edges": 1}


def test_no_edge_is_zero(tmp_path):
    write_ramp(tmp_path / "ramp.txt", [])
    assert set(figures(run(tmp_path)).values()) == {0}


def test_the_level_is_half_of_vddh(tmp_path):
    toggles = [12e-6, 40e-6, 130e-6, 230e-6]
    write_ramp(tmp_path / "ramp.txt", toggles, high=0.95)
    assert set(figures(run(tmp_path)).values()) == {1}
    write_ramp(tmp_path / "ramp.txt", toggles, high=0.85)
    assert set(figures(run(tmp_path)).values()) == {0}


def test_missing_table_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "_edges" not in result.stdout


def test_garbled_table_fails(tmp_path):
    write_ramp(tmp_path / "ramp.txt", [12e-6, 40e-6, 130e-6, 230e-6], garble=True)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "_edges" not in result.stdout


def test_short_run_fails(tmp_path):
    write_ramp(tmp_path / "ramp.txt", [12e-6, 40e-6, 130e-6, 230e-6], stop=250e-6)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "_edges" not in result.stdout


def test_drive_off_the_schedule_fails(tmp_path):
    late = [(moment + 5e-6 if 0 < moment < 305e-6 else moment, level) for moment, level in DRIVE]
    write_ramp(tmp_path / "ramp.txt", [12e-6, 40e-6, 130e-6, 230e-6], drive=late)
    result = run(tmp_path)
    assert result.returncode == 1
    assert "_edges" not in result.stdout
