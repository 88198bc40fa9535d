import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import population  # noqa: E402
from vilkey.population import nearest_code, search_currents  # noqa: E402


def law_deck(scale):
    """A stand-in macro whose row 0 current follows the trim law times scale, for the search script alone."""
    lines = ["* trim walk test", "vvdd vdd 0 0.4", "vvddh vddh 0 1.8", "vvssr vssr 0 0"]
    for row in range(8):
        lines += [f"ven{row} en{row} 0 pwl(0 0 1 0)", f"ren{row} en{row} 0 1k"]
    for bit in range(4):
        lines += [f"vtrim{bit} t{bit} 0 dc 0 pwl(0 0 1 0)", f"rt{bit} t{bit} 0 1k"]
    lines.append(f"bi 0 vssr i = {scale} * 80n * 37.5 / (30 + (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3)) / 1.8)"
                 " * (v(en0) > 0.9 ? 1 : 0.01)")
    lines += [".control", "set num_threads = 1"] + population.search_script() + [".endc", ".end", ""]
    return "\n".join(lines)


def walk(scale, folder):
    deck = folder / "walk.sp"
    deck.write_text(law_deck(scale))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    return search_currents(result.stdout, (population.SEARCH_ROW,))


@pytest.mark.parametrize("scale, code, measured", [(1.0, 8, [7, 8]), (0.95, 6, [5, 6, 7, 8]),
                                                   (1.06, 10, [8, 9, 10]), (1.25, 15, list(range(8, 16))),
                                                   (0.8, 0, list(range(0, 9)))])
def test_walk_finds_the_nearest_code(tmp_path, scale, code, measured):
    currents, chosen = walk(scale, tmp_path)
    assert sorted(currents) == measured
    assert chosen == code == nearest_code(currents)
    assert currents[8] == pytest.approx(scale * 80e-9 * 37.5 / 38, rel=1e-3)
