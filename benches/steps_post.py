#!/usr/bin/env python3
"""Figures of the step bench: the same macro read with the population's options and step, and with the trapezoidal rule at 50 ns."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from vilkey.readout import read_rows  # noqa: E402
from vilkey.waveforms import WaveformError, read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        coarse = read_rows(read_wrdata(folder / "coarse.txt"))
        fine = read_rows(read_wrdata(folder / "fine.txt"))
        valid = [read.dout_valid_time() for read in (coarse, fine)]
    except WaveformError as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    equal = sum(a == b for a, b in zip(coarse.bits(), fine.bits()))
    print(f"word_coarse 0x{coarse.word():016x}")
    print(f"word_fine 0x{fine.word():016x}")
    print(f"step_bits_equal = {equal}")
    print(f"step_settled_fine = {sum(fine.settled())}")
    print(f"dout_valid_coarse_us = {valid[0] * 1e6:.3f}")
    print(f"dout_valid_fine_us = {valid[1] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
