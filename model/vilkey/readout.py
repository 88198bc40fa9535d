"""Figures of one read of the macro: cell states, outputs and currents of each row."""

from dataclasses import dataclass, field

from .schedule import COLUMNS, HIGH_US, ROWS, SLOT_US
from .waveforms import WaveformError

READ_TIME = HIGH_US * 1e-6
SLOT_TIME = SLOT_US * 1e-6
RAIL_BAND = 0.10


def cell_node(row, column, node):
    """Node a or b of a cell in the macro. The tile is simulated as extracted from its layout, a
    flat netlist in which Magic joins the cell's instance name and its net with '_'."""
    tile = f"xt{row // 4}_{column // 4}"
    return f"xdut.xarray.{tile}.xc{row % 4}_{column % 4}_{node}"


def near_rail(value, supply):
    return value <= RAIL_BAND * supply or value >= (1 - RAIL_BAND) * supply


@dataclass
class RowRead:
    row: int
    enable_time: float
    bits: list
    settled: list
    dout_correct: list
    dout_valid_after: list          # seconds after enable, None where the cell is not settled
    row_current: float              # A, into VSSR
    rail_current: float             # A, from VDD
    extra_edges: list               # per column, crossings beyond the first in the enable and in the gap


@dataclass
class Read:
    rows: list = field(default_factory=list)

    def bits(self):
        return [bit for row in self.rows for bit in row.bits]

    def settled(self):
        return [state for row in self.rows for state in row.settled]

    def bits_read(self):
        return sum(1 for row in self.rows for state, correct in zip(row.settled, row.dout_correct)
                   if state and correct)

    def word(self):
        """Bit k is row k div 8, column k mod 8."""
        return sum(bit << index for index, bit in enumerate(self.bits()))

    def dout_extra_edges(self):
        return sum(sum(row.extra_edges) for row in self.rows)

    def dout_valid_time(self):
        """Latest time after its enable edge at which a settled cell's DOUT took and kept its value."""
        wrong = [(row.row, column) for row in self.rows
                 for column, (state, correct) in enumerate(zip(row.settled, row.dout_correct))
                 if state and not correct]
        if wrong:
            raise WaveformError(f"DOUT wrong 20 us after enable for settled cells (row, column) {wrong}")
        times = [time for row in self.rows for time in row.dout_valid_after if time is not None]
        if not times:
            raise WaveformError("no settled cell, so no DOUT to time")
        return max(times)


def _dout_valid_after(waves, column, enable, sample, want_high, supply_high):
    """Seconds after enable from which DOUT stays in the rail band of the wanted level up to the sample time."""
    dout = waves.vector(f"dout{column}")
    time = waves.time
    if want_high:
        good = dout >= (1 - RAIL_BAND) * supply_high
    else:
        good = dout <= RAIL_BAND * supply_high
    last_bad = None
    for index in range(len(time)):
        if time[index] < enable:
            continue
        if time[index] > sample:
            break
        if not good[index]:
            last_bad = index
    if last_bad is None:
        return 0.0
    if last_bad + 1 >= len(time) or time[last_bad + 1] > sample:
        return None
    # interpolate the crossing into the band between the last bad and the next good point
    level = (1 - RAIL_BAND) * supply_high if want_high else RAIL_BAND * supply_high
    before, after = dout[last_bad], dout[last_bad + 1]
    fraction = 0.0 if after == before else (level - before) / (after - before)
    fraction = min(max(fraction, 0.0), 1.0)
    crossing = time[last_bad] + fraction * (time[last_bad + 1] - time[last_bad])
    return max(crossing - enable, 0.0)


def _extra_edges(crossings, enable):
    """Crossings beyond the first, in the enable's 20 us and in the gap after it."""
    windows = [(enable, enable + READ_TIME), (enable + READ_TIME, enable + SLOT_TIME)]
    return sum(max(sum(1 for moment in crossings if start <= moment < stop) - 1, 0) for start, stop in windows)


def read_rows(waves, rows=range(ROWS)):
    """Every row of one read: states 20 us after the enable edge of each row."""
    result = Read()
    crossings = {}
    for row in rows:
        supply_high = waves.at("vddh", 0.0) if "vddh" in waves else None
        if supply_high is None or supply_high <= 0:
            raise WaveformError("no VDDH level in the waveforms")
        enable = waves.rising_crossing(f"row_en{row}", supply_high / 2)
        sample = enable + READ_TIME
        supply = waves.at("vdd", sample)
        if waves.time[-1] < enable + SLOT_TIME - 1e-9:
            raise WaveformError(f"waveforms end at {waves.time[-1] * 1e6:.3f} us, before the gap after row {row}")

        bits, settled, correct, valid_after, extra = [], [], [], [], []
        for column in range(COLUMNS):
            node_a = waves.at(cell_node(row, column, "a"), sample)
            node_b = waves.at(cell_node(row, column, "b"), sample)
            bit = 1 if node_a > supply / 2 else 0
            is_settled = near_rail(node_a, supply) and near_rail(node_b, supply)
            dout = waves.at(f"dout{column}", sample)
            dout_ok = near_rail(dout, supply_high) and (dout > supply_high / 2) == bool(bit)
            bits.append(bit)
            settled.append(is_settled)
            correct.append(dout_ok)
            if is_settled and dout_ok:
                valid_after.append(_dout_valid_after(waves, column, enable, sample, bit == 1, supply_high))
            else:
                valid_after.append(None)
            if column not in crossings:
                crossings[column] = waves.crossings(f"dout{column}", supply_high / 2)
            extra.append(_extra_edges(crossings[column], enable))

        row_current = waves.mean("i(vvssr)", enable + READ_TIME / 2, sample)
        rail_current = -waves.mean("i(vvdd)", enable, sample)
        result.rows.append(RowRead(row, enable, bits, settled, correct, valid_after, row_current, rail_current,
                                   extra))
    return result
