import pytest

import readsynth
from vilkey.population import figures, nearest_code, read_plan, search_currents
from vilkey.readout import read_rows


def test_nearest_code_either_side():
    assert nearest_code({7: 82e-9, 8: 79.5e-9, 9: 77e-9}) == 8
    assert nearest_code({9: 77e-9, 8: 81.5e-9, 7: 84e-9}) == 8
    assert nearest_code({8: 81e-9, 9: 79e-9}) == 8


def test_nearest_code_needs_a_measurement():
    with pytest.raises(ValueError):
        nearest_code({})


def test_read_plans():
    assert [c.name for c in read_plan(0.40, 27, 1.8)] == ["corner"]
    assert [c.name for c in read_plan(0.36, 0, 1.62)] == ["corner", "nominal"]
    plan = read_plan(0.44, 70, 1.98)
    assert (plan[0].vdd, plan[0].temp, plan[1].vdd, plan[1].temp) == (0.44, 70, 0.40, 27)


def flip(bits, count):
    changed = [line[:] for line in bits]
    for index in range(count):
        row, column = divmod(index * 7 % 64, 8)
        changed[row][column] ^= 1
    return changed


def test_figures_known_answer():
    bits = [[1, 0, 0, 0, 0, 0, 0, 0] for _ in range(8)]
    corner = read_rows(readsynth.build(bits, row_current=78e-9, rail_current=300e-9))
    nominal = read_rows(readsynth.build(flip(bits, 3)))
    plan = read_plan(0.36, 0, 1.62)
    result = figures([(plan[0], corner), (plan[1], nominal)])
    assert result["ones_pct"] == pytest.approx(12.5)
    assert result["settled_pct"] == pytest.approx(100)
    assert result["flips_pct"] == pytest.approx(300 / 64)
    assert result["row_current_na"] == pytest.approx([78] * 8)
    assert result["rail_current_na"] == pytest.approx([300] * 8)


def test_single_read_has_no_flips():
    plan = read_plan(0.40, 27, 1.8)
    result = figures([(plan[0], read_rows(readsynth.build(readsynth.pattern())))])
    assert "flips_pct" not in result
    assert "unstable_pct" not in result


def search_log(currents, chosen, skip=None):
    lines = ["Circuit: vilkey population run"]
    for code, per_row in currents.items():
        for row, current in enumerate(per_row):
            if (code, row) != skip:
                lines.append(f"search code {code} row {row} current {current:.6e}")
    lines.append(f"search chosen {chosen}")
    return "\n".join(lines) + "\n"


def test_search_currents_averages_the_rows():
    currents, chosen = search_currents(search_log({7: [82e-9] * 7 + [90e-9], 8: [79e-9] * 8}, 8))
    assert currents[7] == pytest.approx(83e-9)
    assert currents[8] == pytest.approx(79e-9)
    assert chosen == 8


def test_search_currents_needs_every_row():
    with pytest.raises(ValueError):
        search_currents(search_log({7: [82e-9] * 8, 8: [79e-9] * 8}, 8, skip=(8, 3)))


def test_search_currents_needs_the_choice():
    text = search_log({8: [79e-9] * 8}, 8).replace("search chosen 8", "")
    with pytest.raises(ValueError):
        search_currents(text)


def test_search_currents_refuses_a_garbled_row():
    text = search_log({8: [79e-9] * 8}, 8).replace("row 3 ", "row 11 ")
    with pytest.raises(ValueError):
        search_currents(text)


def test_search_currents_of_row_zero_alone():
    text = search_log({8: [79e-9], 9: [77e-9]}, 8)
    currents, chosen = search_currents(text, rows=(0,))
    assert currents == pytest.approx({8: 79e-9, 9: 77e-9})
    with pytest.raises(ValueError):
        search_currents(text)
