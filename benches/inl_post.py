#!/usr/bin/env python3
"""Phase-to-charge INL from the points that the inl bench printed."""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sissyncpump import ICP  # noqa: E402
from sissyncpump.measure import MeasureError, inl_percent  # noqa: E402

POINTS = 21
FULL_SCALE = ICP * 200e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as stream:
            found = re.findall(rf"(?m)^inl_point ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", stream.read())
        points = [tuple(map(float, row)) for row in found]
        if len(points) != POINTS:
            raise MeasureError(f"the bench printed {len(points)} points, not {POINTS}")
        skews = [point[0] * 1e-9 for point in points]
        charges = [point[1] for point in points]
        inl = inl_percent(skews, charges, FULL_SCALE)
    except (OSError, MeasureError) as error:
        print(f"inl: failed: {error}", file=sys.stderr)
        return 1
    ends = [point for point in points if abs(point[0]) == 200]
    print(f"inl: gain {(charges[-1] - charges[0]) / (skews[-1] - skews[0]) / ICP:.4f} of Icp over +-200 ns")
    print(f"inl_pct = {inl:.4f}")
    print(f"out_min_v = {min(point[2] for point in ends):.4f}")
    print(f"out_max_v = {max(point[3] for point in ends):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
