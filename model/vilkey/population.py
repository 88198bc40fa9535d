"""Figures of one population run: a macro's trim search and its reads at one corner."""

import re
from dataclasses import dataclass

from .schedule import ROWS

NOMINAL_VDD = 0.40
NOMINAL_TEMP = 27.0
NOMINAL_VDDH = 1.80
TARGET_ROW_CURRENT = 80e-9
LOW_VDD = 0.36
HIGH_VDD = 0.44


@dataclass(frozen=True)
class Condition:
    name: str
    vdd: float
    temp: float
    vddh: float


def read_plan(corner_vdd, corner_temp, corner_vddh, process):
    """The reads of one run; the first one listed is the corner's own read.

    A corner away from 0.40 V, 27 C is also read there, for its flips. The typical process is also read at
    0.36 and 0.44 V, 27 C, for the unstable fraction."""
    corner = Condition("corner", corner_vdd, corner_temp, corner_vddh)
    nominal = (abs(corner_vdd - NOMINAL_VDD) < 1e-6 and abs(corner_temp - NOMINAL_TEMP) < 1e-6)
    if not nominal:
        return [corner, Condition("nominal", NOMINAL_VDD, NOMINAL_TEMP, NOMINAL_VDDH)]
    if process == "tt":
        return [corner, Condition("low", LOW_VDD, NOMINAL_TEMP, NOMINAL_VDDH),
                Condition("high", HIGH_VDD, NOMINAL_TEMP, NOMINAL_VDDH)]
    return [corner]


SEARCH_LINE = re.compile(r"^search code (\S+) row (\S+) current (\S+)$")
CHOSEN_LINE = re.compile(r"^search chosen (\S+)$")


def search_currents(log_text, rows=range(ROWS)):
    """Mean row current of every code that the trim search measured, and the code that the deck chose.

    Every measured code must have exactly the given rows, and the deck must have said which code it chose."""
    wanted = set(rows)
    measured = {}
    chosen = None
    for line in log_text.splitlines():
        words = line.strip()
        match = SEARCH_LINE.match(words)
        if match:
            code, row, current = int(float(match.group(1))), int(match.group(2)), float(match.group(3))
            if not 0 <= code <= 15 or not 0 <= row < ROWS:
                raise ValueError(f"trim search line out of range: {words!r}")
            measured.setdefault(code, {})[row] = current
            continue
        match = CHOSEN_LINE.match(words)
        if match:
            chosen = int(float(match.group(1)))
    if not measured:
        raise ValueError("the trim search measured no code")
    for code, values in measured.items():
        if set(values) != wanted:
            raise ValueError(f"code {code} has the currents of rows {sorted(values)}, not {sorted(wanted)}")
    if chosen is None:
        raise ValueError("the trim search did not say which code it chose")
    return {code: sum(values.values()) / len(values) for code, values in measured.items()}, chosen


def nearest_code(currents):
    """Trim code whose mean row current is nearest the target; currents maps code to amperes."""
    if not currents:
        raise ValueError("no trim code was measured")
    return min(sorted(currents), key=lambda code: abs(currents[code] - TARGET_ROW_CURRENT))


def percent(count, total):
    if total <= 0:
        raise ValueError("no cells")
    return 100.0 * count / total


def figures(reads):
    """reads: list of (Condition, Read), the corner's read first."""
    corner_read = reads[0][1]
    bits = corner_read.bits()
    cells = len(bits)
    result = {
        "settled_pct": percent(sum(corner_read.settled()), cells),
        "ones_pct": percent(sum(bits), cells),
        "row_current_na": [row.row_current * 1e9 for row in corner_read.rows],
        "rail_current_na": [row.rail_current * 1e9 for row in corner_read.rows],
    }
    reference = [read for condition, read in reads if condition.name == "nominal"]
    if reference:
        differ = sum(1 for a, b in zip(bits, reference[0].bits()) if a != b)
        result["flips_pct"] = percent(differ, cells)
    supply_reads = {condition.name: read for condition, read in reads if condition.name in ("low", "high")}
    if supply_reads:
        if len(supply_reads) != 2:
            raise ValueError(f"the unstable fraction needs the reads at 0.36 and 0.44 V, not only {sorted(supply_reads)}")
        result["unstable_pct"] = percent(unstable_cells([corner_read, supply_reads["low"], supply_reads["high"]]), cells)
    return result


def unstable_cells(reads):
    """Cells unsettled in any of the reads, or whose bit differs between them."""
    count = 0
    for states, bits in zip(zip(*(read.settled() for read in reads)), zip(*(read.bits() for read in reads))):
        if not all(states) or len(set(bits)) > 1:
            count += 1
    return count
