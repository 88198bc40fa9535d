import os
import subprocess
import sys
from pathlib import Path

import readsynth

ROOT = Path(__file__).resolve().parent.parent


def run(script, folder, extra=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.update(extra or {})
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment,
                          capture_output=True, text=True)


def write_wrdata(waves, path):
    names = list(waves.vectors)
    lines = [" ".join(["time"] + names)]
    for index, moment in enumerate(waves.time):
        lines.append(" ".join(f"{value:.9e}" for value in [moment] + [waves.vectors[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


def test_read_post_prints_the_figures(tmp_path):
    bits = readsynth.pattern()
    write_wrdata(readsynth.build(bits, dout_delay=4e-6), tmp_path / "read.txt")
    result = run("read_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures["bits_read"] == "64"
    assert abs(float(figures["dout_valid_us"]) - 4.0) < 0.1
    word = sum(bit << (8 * row + column) for row, line in enumerate(bits) for column, bit in enumerate(line))
    assert int(figures["byte2"]) == (word >> 16) & 0xFF


def test_read_post_fails_without_waveforms(tmp_path):
    result = run("read_post.py", tmp_path)
    assert result.returncode == 1
    assert "bits_read" not in result.stdout


def test_read_post_fails_on_a_cut_table(tmp_path):
    write_wrdata(readsynth.build(readsynth.pattern()), tmp_path / "read.txt")
    text = (tmp_path / "read.txt").read_text().splitlines()
    (tmp_path / "read.txt").write_text("\n".join(text[:-1] + [text[-1][:40]]) + "\n")
    assert run("read_post.py", tmp_path).returncode == 1


def test_population_needs_signoff(tmp_path):
    result = run("population.py", tmp_path, {"SIGNOFF_PROCESS": "tt"})
    assert result.returncode != 0
    assert "trim_code" not in result.stdout


def test_powerup_post_compares_row_zero(tmp_path):
    bits = readsynth.pattern()
    settled = readsynth.build(bits)
    settled.vectors["xdut.vbn"] = settled.time * 0 + 0.2700
    settled.vectors["xdut.vbp"] = settled.time * 0 + 0.4000
    early_bits = [line[:] for line in bits]
    early_bits[0][3] ^= 1
    early = readsynth.build(early_bits)
    early.vectors["xdut.vbn"] = early.time * 0 + 0.2688
    early.vectors["xdut.vbp"] = early.time * 0 + 0.4030
    write_wrdata(early, tmp_path / "powerup.txt")
    write_wrdata(settled, tmp_path / "settled.txt")
    result = run("powerup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert abs(float(figures["vbn_error_mv"]) - 1.2) < 0.01
    assert abs(float(figures["vbp_error_mv"]) - 3.0) < 0.01
    assert abs(float(figures["vbp_v"]) - 0.4) < 1e-6
    assert figures["powerup_bits_equal"] == "7"


def test_powerup_post_fails_without_the_settled_read(tmp_path):
    waves = readsynth.build(readsynth.pattern())
    waves.vectors["xdut.vbn"] = waves.time * 0 + 0.27
    waves.vectors["xdut.vbp"] = waves.time * 0 + 0.40
    write_wrdata(waves, tmp_path / "powerup.txt")
    assert run("powerup_post.py", tmp_path).returncode == 1


def figures_of(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_steps_post_counts_equal_bits(tmp_path):
    bits = readsynth.pattern()
    other = [line[:] for line in bits]
    other[2][5] ^= 1
    other[6][0] ^= 1
    write_wrdata(readsynth.build(bits), tmp_path / "coarse.txt")
    write_wrdata(readsynth.build(other), tmp_path / "fine.txt")
    result = run("steps_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result)["step_bits_equal"] == "62"
    assert figures_of(result)["step_settled_fine"] == "64"
    assert abs(float(figures_of(result)["dout_valid_fine_us"]) - 3.0) < 0.1


def test_steps_post_fails_without_the_fine_read(tmp_path):
    write_wrdata(readsynth.build(readsynth.pattern()), tmp_path / "coarse.txt")
    result = run("steps_post.py", tmp_path)
    assert result.returncode == 1
    assert "step_bits_equal" not in result.stdout
