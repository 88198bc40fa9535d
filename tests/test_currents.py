import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "currents.sp"
FIGURES = ["vdd_idle_na", "vddh_idle_na", "vdd_iref_off_na", "vddh_iref_off_na", "vdd_iref_off_creep_pct"]

# Stand-in macro: IREF loads a 10 MOhm resistor, and each rail draws a fixed current plus one that follows IREF.
IREF_VOLTS = 20e-9 / (1 / 10e6 + 1 / 1e9)
STAND_IN = """
.subckt vilkey vdd vddh vss vssr iref trim0 trim1 trim2 trim3
+ row_en0 row_en1 row_en2 row_en3 row_en4 row_en5 row_en6 row_en7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
rload iref vss 10meg
bvdd vdd vss i = 12n + 150n * v(iref) + {creep} * (time > 300u ? exp(-(time - 300u) / 10m) : 1)
bvddh vddh vss i = 3n + 1.2u * v(iref)
.ends
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
rin a vgnd 1g
.ends
"""


def run_deck(folder, creep=0.0, stop=None, macro=True):
    text = DECK.read_text()
    assert "$ROOT/spice/vilkey.spice" in text
    lines = [line for line in text.splitlines() if not line.startswith(".include $ROOT/spice/")]
    lines.insert(1, ".param vdd = 0.4 vddh = 1.8")
    if macro:
        lines.insert(2, STAND_IN.replace("{creep}", f"{creep:g}"))
    deck = "\n".join(lines) + "\n"
    if stop:
        deck = deck.replace("tran 50u 30m 0 50u", f"tran 50u {stop} 0 50u")
        assert stop in deck
    (folder / "currents.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "currents.sp"], capture_output=True, text=True, cwd=folder)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in FIGURES:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    return figures


def test_currents_of_a_known_macro(tmp_path):
    figures = run_deck(tmp_path)
    assert figures["vdd_idle_na"] == pytest.approx(12 + 150 * IREF_VOLTS, rel=0.01)
    assert figures["vddh_idle_na"] == pytest.approx(3 + 1200 * IREF_VOLTS, rel=0.01)
    assert figures["vdd_iref_off_na"] == pytest.approx(12, rel=0.01)
    assert figures["vddh_iref_off_na"] == pytest.approx(3, rel=0.01)
    assert figures["vdd_iref_off_creep_pct"] < 0.1


def test_a_creeping_rail_shows_in_its_window(tmp_path):
    figures = run_deck(tmp_path, creep=20e-9)
    early = 20 * 10 / 5 * (math.exp(-19.7 / 10) - math.exp(-24.7 / 10))
    late = 20 * 10 / 5 * (math.exp(-24.7 / 10) - math.exp(-29.7 / 10))
    assert figures["vdd_iref_off_na"] == pytest.approx(12 + (early + late) / 2, rel=0.01)
    assert figures["vdd_iref_off_creep_pct"] == pytest.approx(100 * (early - late) / (12 + (early + late) / 2),
                                                              rel=0.02)


def test_a_short_run_prints_nothing(tmp_path):
    assert run_deck(tmp_path, stop="25m") == {}


def test_a_missing_macro_prints_nothing(tmp_path):
    assert run_deck(tmp_path, macro=False) == {}
