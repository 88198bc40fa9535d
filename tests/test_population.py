import pytest

import readsynth
from vilkey.population import figures, nearest_code, read_plan, search_currents
from vilkey.readout import cell_node, read_rows


def test_nearest_code_either_side():
    assert nearest_code({7: 82e-9, 8: 79.5e-9, 9: 77e-9}) == 8
    assert nearest_code({9: 77e-9, 8: 81.5e-9, 7: 84e-9}) == 8
    assert nearest_code({8: 81e-9, 9: 79e-9}) == 8


def test_nearest_code_needs_a_measurement():
    with pytest.raises(ValueError):
        nearest_code({})


def test_read_plans():
    assert [c.name for c in read_plan(0.40, 27, 1.8, "sf")] == ["corner"]
    assert [c.name for c in read_plan(0.36, 0, 1.62, "ss")] == ["corner", "nominal"]
    plan = read_plan(0.44, 70, 1.98, "ff")
    assert (plan[0].vdd, plan[0].temp, plan[1].vdd, plan[1].temp) == (0.44, 70, 0.40, 27)


def test_typical_plan_reads_both_supplies():
    plan = read_plan(0.40, 27, 1.8, "tt")
    assert [(c.name, c.vdd, c.temp, c.vddh) for c in plan] == [
        ("corner", 0.40, 27, 1.8), ("low", 0.36, 27, 1.8), ("high", 0.44, 27, 1.8)]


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
    plan = read_plan(0.36, 0, 1.62, "ss")
    result = figures([(plan[0], corner), (plan[1], nominal)])
    assert result["ones_pct"] == pytest.approx(12.5)
    assert result["settled_pct"] == pytest.approx(100)
    assert result["flips_pct"] == pytest.approx(300 / 64)
    assert result["row_current_na"] == pytest.approx([78] * 8)
    assert result["rail_current_na"] == pytest.approx([300] * 8)


def test_single_read_has_no_flips():
    plan = read_plan(0.40, 27, 1.8, "fs")
    result = figures([(plan[0], read_rows(readsynth.build(readsynth.pattern())))])
    assert "flips_pct" not in result
    assert "unstable_pct" not in result


def unsettle(cells):
    """Overrides that leave node b of the given (row, column) cells at mid-rail."""
    return {cell_node(row, column, "b"): (lambda time, values: values * 0 + 0.2) for row, column in cells}


def supply_reads(bits, low_bits, high_bits, unsettled=()):
    plan = read_plan(0.40, 27, 1.8, "tt")
    corner = read_rows(readsynth.build(bits))
    low = read_rows(readsynth.build(low_bits))
    high = read_rows(readsynth.build(high_bits, overrides=unsettle(unsettled)))
    return plan, corner, low, high


def test_unstable_known_answer():
    bits = readsynth.pattern()
    plan, corner, low, high = supply_reads(bits, flip(bits, 2), bits, unsettled=[(5, 5)])
    result = figures([(plan[0], corner), (plan[1], low), (plan[2], high)])
    # two cells differ at 0.36 V and one more is unsettled at 0.44 V
    assert result["unstable_pct"] == pytest.approx(300 / 64)
    assert "flips_pct" not in result


def test_unstable_counts_a_cell_once():
    bits = readsynth.pattern()
    plan, corner, low, high = supply_reads(bits, flip(bits, 1), flip(bits, 1), unsettled=[(0, 0)])
    assert figures([(plan[0], corner), (plan[1], low), (plan[2], high)])["unstable_pct"] == pytest.approx(100 / 64)


def test_unstable_reads_in_either_order():
    bits = readsynth.pattern()
    plan, corner, low, high = supply_reads(bits, flip(bits, 3), bits, unsettled=[(2, 6)])
    forward = figures([(plan[0], corner), (plan[1], low), (plan[2], high)])
    backward = figures([(plan[0], corner), (plan[2], high), (plan[1], low)])
    assert forward["unstable_pct"] == backward["unstable_pct"] == pytest.approx(400 / 64)


def test_unstable_needs_both_supplies():
    bits = readsynth.pattern()
    plan, corner, low, _ = supply_reads(bits, bits, bits)
    with pytest.raises(ValueError):
        figures([(plan[0], corner), (plan[1], low)])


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
