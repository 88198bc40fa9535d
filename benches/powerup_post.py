#!/usr/bin/env python3
"""Figures of the power-up bench: VBN and VBP at the first enable, and row 0 against a settled read."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from vilkey.readout import read_rows  # noqa: E402
from vilkey.waveforms import WaveformError, read_wrdata  # noqa: E402


def row_zero(path):
    waves = read_wrdata(path)
    row = read_rows(waves, rows=[0]).rows[0]
    before = row.enable_time - 0.1e-6
    return waves.at("xdut.vbn", before), waves.at("xdut.vbp", before), row


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vbn_early, vbp_early, early = row_zero(folder / "powerup.txt")
        vbn_settled, vbp_settled, settled = row_zero(folder / "settled.txt")
    except WaveformError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    print(f"vbn_error_mv = {abs(vbn_settled - vbn_early) * 1e3:.3f}")
    print(f"vbp_error_mv = {abs(vbp_settled - vbp_early) * 1e3:.3f}")
    print(f"vbn_v = {vbn_settled:.6f}")
    print(f"vbp_v = {vbp_settled:.6f}")
    print(f"powerup_bits_equal = {sum(a == b for a, b in zip(early.bits, settled.bits))}")
    print(f"powerup_settled = {sum(early.settled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
