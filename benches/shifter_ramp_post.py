#!/usr/bin/env python3
"""Figures of the shifter's ramp bench: OUT crossings of VDDH/2 on each slow ramp of IN."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from vilkey.waveforms import WaveformError, read_wrdata  # noqa: E402

# name, start and end in s and direction of each ramp, as vdrive in shifter_ramp.sp drives them
RAMPS = (
    ("rise_10us", 5e-6, 15e-6, 1),
    ("fall_10us", 35e-6, 45e-6, -1),
    ("rise_100us", 65e-6, 165e-6, 1),
    ("fall_100us", 185e-6, 285e-6, -1),
)
STOP = 305e-6

# tolerance of the drive check, a fraction of VDD
TOLERANCE = 0.02


def check_drive(waves, vdd):
    for name, start, end, direction in RAMPS:
        low, high = (0.0, vdd) if direction > 0 else (vdd, 0.0)
        for moment, wanted in ((start, low), ((start + end) / 2, vdd / 2), (end, high)):
            value = waves.at("ramp", moment)
            if abs(value - wanted) > TOLERANCE * vdd:
                raise WaveformError(f"{waves.source}: drive of {name} is {value:.4f} V at {moment * 1e6:g} us, "
                                    f"not {wanted:.4f} V")


def ramp_edges(waves):
    if waves.time[0] > RAMPS[0][1] or waves.time[-1] < STOP:
        raise WaveformError(f"{waves.source}: run covers {waves.time[0]:g} to {waves.time[-1]:g} s, "
                            f"not {RAMPS[0][1]:g} to {STOP:g} s")
    vdd = waves.at("vdd", RAMPS[0][1])
    half_vddh = waves.at("vddh", RAMPS[0][1]) / 2
    if not 0.2 < vdd < 0.6 or not 0.5 < half_vddh < 1.2:
        raise WaveformError(f"{waves.source}: supplies of {vdd:g} V and {2 * half_vddh:g} V")
    check_drive(waves, vdd)

    crossings = waves.crossings("out", half_vddh)
    stops = [start for _, start, _, _ in RAMPS[1:]] + [STOP]
    edges = {}
    for (name, start, _, _), stop in zip(RAMPS, stops):
        edges[name] = [moment for moment in crossings if start <= moment < stop]
    return edges


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        edges = ramp_edges(read_wrdata(folder / "ramp.txt"))
    except WaveformError as error:
        print(f"shifter_ramp: {error}", file=sys.stderr)
        return 1
    for name, moments in edges.items():
        print(f"{name} OUT crossings at, us: " + (" ".join(f"{moment * 1e6:.3f}" for moment in moments) or "none"))
    for name, moments in edges.items():
        print(f"{name}_edges = {len(moments)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
