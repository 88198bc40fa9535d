#!/usr/bin/env python3
"""Figures of the read bench from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from vilkey.readout import read_rows  # noqa: E402
from vilkey.waveforms import WaveformError, read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        read = read_rows(read_wrdata(folder / "read.txt"))
        print(f"bits_read = {read.bits_read()}")
        word = read.word()
        print(f"word 0x{word:016x}")
        for row in range(8):
            print(f"byte{row} = {(word >> (8 * row)) & 0xFF}")
        print(f"settled_cells = {sum(read.settled())}")
        print(f"dout_extra_edges = {read.dout_extra_edges()}")
        print(f"dout_valid_us = {read.dout_valid_time() * 1e6:.3f}")
    except WaveformError as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
