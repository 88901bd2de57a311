#!/usr/bin/env python3
"""Charge of every comparison of the function bench over an ideal tri-state PFD's with the same edges."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sissyncpump import ICP  # noqa: E402
from sissyncpump.measure import MeasureError, charge_ratios, edges, ideal_pfd  # noqa: E402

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


SETTLE = 20e-9
"""The logic's outputs are unknown until its reset has reached the pins."""


def awake_spans(times, hold, level):
    """(hold falls, hold rises or the end) for each wake, and where the span's first window opens."""
    settled = times >= SETTLE
    steps = edges(times[settled], hold[settled], level)
    if hold[settled][0] < level or not steps:
        raise MeasureError("hold must be high once the logic is reset, and fall at least once")
    falls, rises = steps[0::2], steps[1::2] + [times[-1]]
    opens = [times[0]] + rises[:-1]
    return list(zip(opens, falls, rises))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wave = read(os.path.join(folder, "function.txt"))
        times = wave["time"]
        level = float(np.max(wave["v(ref)"])) / 2
        pulses = ideal_pfd(edges(times, wave["v(ref)"], level), edges(times, wave["v(fb)"], level))
        ratios = []
        for opens, falls, rises in awake_spans(times, wave["v(hold)"], level):
            # a pair in progress when hold falls is skipped by the release latch, and so here
            kept = [pulse for pulse in pulses if falls < pulse.start and pulse.end < rises]
            found = charge_ratios(times, wave["i(vsense)"], kept, opens, rises, ICP)
            print(f"function: wake at {falls * 1e9:.1f} ns, {len(kept)} comparisons")
            ratios += found
    except (OSError, ValueError, MeasureError) as error:
        print(f"function: failed: {error}", file=sys.stderr)
        return 1
    for ratio in ratios:
        print(f"charge_ratio = {ratio:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
