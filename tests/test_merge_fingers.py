"""layout/merge_fingers.py: the tile's extracted netlist reduced for the macro's long benches."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def devices(text):
    """Reduced device lines as {name: (nets, parameters)}."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = {k: float(v) for k, v in (f.split("=") for f in fields[6:])}
            found[fields[0]] = (tuple(fields[1:5]), params)
    return found


def test_mirrored_fingers_merge_with_their_junctions():
    text, summary = merge_fingers.reduce_netlist((CASES / "extracted_fingers.spice").read_text())
    found = devices(text)
    assert summary == "6 devices: 1 shorted dummies dropped, 4 after merging fingers"
    nets, p = found["X0"]
    assert nets == ("A", "G", "VH", "B")
    assert p["w"] == pytest.approx(10) and p["nf"] == 2 and p["l"] == pytest.approx(0.35)
    # X1 is drawn the other way round: its source area (0.725) joins the drain side
    assert p["ad"] == pytest.approx(1.45) and p["as"] == pytest.approx(1.95)
    assert p["pd"] == pytest.approx(10.58) and p["ps"] == pytest.approx(13.58)


def test_only_all_terminal_shorts_are_dropped():
    found = devices(merge_fingers.reduce_netlist((CASES / "extracted_fingers.spice").read_text())[0])
    assert "X2" not in found
    assert found["X3"][0] == ("VSS", "G", "VSS", "VSS")  # a load on G, not a dummy
    assert found["X4"][1]["l"] == pytest.approx(0.5)      # another length stays apart
    assert found["X5"][0][1] == "H"                         # another gate stays apart
    assert set(found) == {"X0", "X3", "X4", "X5"}


def test_finger_order_does_not_change_the_result():
    lines = (CASES / "extracted_fingers.spice").read_text().splitlines()
    first, second = lines.index(next(l for l in lines if l.startswith("X0"))), lines.index(
        next(l for l in lines if l.startswith("X1")))
    lines[first], lines[second] = lines[second], lines[first]
    found = devices(merge_fingers.reduce_netlist("\n".join(lines))[0])
    nets, p = found["X1"]
    assert nets == ("A", "G", "VH", "B")
    assert p["ad"] == pytest.approx(1.45) and p["as"] == pytest.approx(1.95)


def test_capacitors_are_kept_as_they_are():
    text = merge_fingers.reduce_netlist((CASES / "extracted_fingers.spice").read_text())[0]
    assert "C0 A VSS 1.5f" in text and "C1 G H 0.25f" in text


def test_scale_suffixes():
    assert merge_fingers.number("4.23952k", 1) == pytest.approx(4239.52)
    assert merge_fingers.number("1.5meg", 1) == pytest.approx(1.5e6)
    assert merge_fingers.number("0.25f", 1) == pytest.approx(0.25e-15)


@pytest.mark.parametrize("case, message", [
    ("extracted_garbled.spice", "'1x5' is not a number"),
    ("extracted_truncated.spice", "ends inside a .subckt"),
    ("extracted_floating_well.spice", "net well_n3_n2 is reached by no device"),
])
def test_unreadable_netlists_fail(case, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.reduce_netlist((CASES / case).read_text())


def test_command_writes_nothing_on_failure(tmp_path):
    out = tmp_path / "out.spice"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                          str(CASES / "extracted_truncated.spice"), str(out)], capture_output=True, text=True)
    assert run.returncode != 0 and "ends inside" in run.stderr
    assert not out.exists()


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                          str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
