"""Reading ngspice wrdata tables."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveforms:
    """Named vectors on one time axis, as written by `wrdata FILE all` with wr_vecnames and wr_singlescale."""

    def __init__(self, time, vectors, source="waveforms"):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name: np.asarray(values, dtype=float) for name, values in vectors.items()}
        self.source = source
        if self.time.ndim != 1 or len(self.time) < 2:
            raise WaveformError(f"{source}: fewer than two time points")
        if np.any(np.diff(self.time) < 0):
            raise WaveformError(f"{source}: time is not monotonic")
        for name, values in self.vectors.items():
            if values.shape != self.time.shape:
                raise WaveformError(f"{source}: vector {name} has {len(values)} points, time has {len(self.time)}")

    def __contains__(self, name):
        return name.lower() in self.vectors

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise WaveformError(f"{self.source}: no vector {name}")
        return self.vectors[key]

    def at(self, name, time):
        if time < self.time[0] or time > self.time[-1]:
            raise WaveformError(f"{self.source}: {name} asked at {time:g} s, outside {self.time[0]:g} to {self.time[-1]:g} s")
        return float(np.interp(time, self.time, self.vector(name)))

    def mean(self, name, start, stop):
        """Time-weighted mean over [start, stop]."""
        if not stop > start:
            raise WaveformError(f"{self.source}: empty window {start:g} to {stop:g} s")
        if start < self.time[0] or stop > self.time[-1]:
            raise WaveformError(f"{self.source}: window {start:g} to {stop:g} s outside the run")
        inside = (self.time > start) & (self.time < stop)
        times = np.concatenate(([start], self.time[inside], [stop]))
        values = np.interp(times, self.time, self.vector(name))
        return float(np.trapezoid(values, times) / (stop - start))

    def crossings(self, name, level):
        """Every time the vector crosses level, either way, interpolated between its points."""
        values = self.vector(name)
        above = values > level
        times = []
        for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            times.append(float(self.time[index - 1] + fraction * (self.time[index] - self.time[index - 1])))
        return times

    def rising_crossing(self, name, level, after=None):
        """First time the vector rises through level, after the given time."""
        values = self.vector(name)
        start = 0 if after is None else int(np.searchsorted(self.time, after))
        for index in range(max(start, 1), len(values)):
            if values[index - 1] < level <= values[index]:
                fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
                return float(self.time[index - 1] + fraction * (self.time[index] - self.time[index - 1]))
        raise WaveformError(f"{self.source}: {name} never rises through {level:g}")


def _vector_name(header_word):
    word = header_word.lower()
    if word.startswith("v(") and word.endswith(")"):
        word = word[2:-1]
    if word.endswith("#branch"):
        word = "i(" + word[: -len("#branch")] + ")"
    return word


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise WaveformError(f"{path}: line 1 is no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(words)} columns, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data lines")

    table = np.array(rows)
    time = table[:, 0]
    vectors = {}
    for column, word in enumerate(header):
        if word.lower() == "time":
            if not np.array_equal(table[:, column], time):
                raise WaveformError(f"{path}: column {column + 1} has another time scale")
            continue
        name = _vector_name(word)
        if name in vectors:
            raise WaveformError(f"{path}: vector {name} appears twice")
        vectors[name] = table[:, column]
    return Waveforms(time, vectors, source=str(path))
