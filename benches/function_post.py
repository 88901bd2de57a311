#!/usr/bin/env python3
"""Charge of every comparison of the function bench over an ideal tri-state PFD's with the same edges."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sissyncpump import ICP  # noqa: E402
from sissyncpump.measure import MeasureError, lead_balance, wake_comparisons, wake_modes  # noqa: E402

COLUMNS = ["time", "v(ref)", "v(fb)", "v(hold)", "v(edge)", "i(vsense)", "v(out)"]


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
        level = float(np.max(wave["v(ref)"])) / 2
        modes = wake_modes(wave["time"], wave["v(hold)"], wave["v(edge)"], level)
        wakes = wake_comparisons(wave["time"], wave["v(ref)"], wave["v(fb)"], wave["v(hold)"], wave["i(vsense)"], ICP,
                                 wave["v(edge)"])
        # balance the leads of the double-edge wakes only
        dn_mean, up_mean, balance = lead_balance([pair for wake, rising in zip(wakes, modes) if not rising for pair in wake])
    except (OSError, ValueError, MeasureError) as error:
        print(f"function: failed: {error}", file=sys.stderr)
        return 1
    for index, (pairs, rising) in enumerate(zip(wakes, modes)):
        mode = "rising edges only" if rising else "both edges"
        print(f"function: wake {index + 1}, {len(pairs)} comparisons, {mode}")
        for pulse, ratio in pairs:
            lead = "UP" if pulse.sign > 0 else "DN"
            print(f"function: {lead} {pulse.width * 1e9:.1f} ns at {pulse.start * 1e6:.4f} us")
            print(f"charge_ratio = {ratio:.5f}")

    # Compare DN-leading and UP-leading comparisons
    print(f"dn_lead_mean = {dn_mean:.5f}")
    print(f"up_lead_mean = {up_mean:.5f}")
    print(f"lead_balance_pct = {balance:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
