#!/usr/bin/env python3
"""Charge of every comparison of the function bench over an ideal tri-state PFD's with the same edges."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sissyncpump import ICP  # noqa: E402
from sissyncpump.measure import MeasureError, wake_ratios  # noqa: E402

COLUMNS = ["time", "v(ref)", "v(fb)", "v(hold)", "i(vsense)", "v(out)"]


def read(path):
    with open(path) as stream:
        names = stream.readline().split()
        if names != COLUMNS:
            raise MeasureError(f"{path}: columns {names}, expected {COLUMNS}")
        data = np.loadtxt(stream)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or data.shape[0] < 100:
        raise MeasureError(f"{path}: {data.shape} is not a transient of {len(COLUMNS)} columns")
    return dict(zip(COLUMNS, data.T))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read(os.path.join(folder, "function.txt"))
        spans = wake_ratios(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(hold)"], wave["i(vsense)"], ICP)
    except (OSError, ValueError, MeasureError) as error:
        print(f"function: failed: {error}", file=sys.stderr)
        return 1
    for index, ratios in enumerate(spans):
        print(f"function: wake {index + 1}, {len(ratios)} comparisons")
        for ratio in ratios:
            print(f"charge_ratio = {ratio:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
