#!/usr/bin/env python3
# ==============================================================================
# read_range.py                        range bench's reading of its sweeps
# ==============================================================================
# Run by the sign-off after each run of benches/range.sp, in its run folder.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from readings import input_range, read_wrdata


def main(folder):
    _, detector = read_wrdata(Path(folder) / "range_detector.txt")
    _, readout = read_wrdata(Path(folder) / "range_readout.txt")
    if len(detector) != len(readout):
        raise ValueError("the two sweeps differ in length")
    print(f"range_mv = {1e3 * input_range(detector, readout):.6g}")
    print(f"small_signal_gain = {(readout[0] - readout[1]) / (detector[0] - detector[1]):.6g}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
