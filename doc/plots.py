#!/usr/bin/env python3
"""Datasheet plots from a sign-off run of signoff/sissyncpump.toml."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from sissyncpump import ICP, model, records  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NS = 1e-9


class PlotError(RuntimeError):
    """A log or a figure that the plot needs is missing."""


def read(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as stream:
        return stream.read()


def figure_of(text, name):
    found = re.search(rf"(?m)^{name} = ({NUMBER})\s*$", text)
    if found is None:
        raise PlotError(f"the figure {name} is missing")
    return float(found.group(1))


def save(figure, path, run):
    figure.text(0.01, 0.01, run, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


def currents(folder, out, run):
    """UP-only and DN-only current against OUT at code 16 and at the trimmed code, three corners."""
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        text = read(os.path.join(folder, "spec", "trim", corner, "command.log"))
        code = int(figure_of(text, "code"))
        points = np.array([[float(value) for value in row] for row in
                           re.findall(rf"(?m)^trim_point (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)])
        if points.size == 0:
            raise PlotError(f"the trim log at {corner} has no points")
        shown = [(16, ":", "code 16"), (code, "-", f"trimmed, code {code}")] if code != 16 else [(16, "-", "code 16, also the trimmed code")]
        for trim_code, style, label in shown:
            chosen = points[points[:, 0] == trim_code]
            axis.plot(chosen[:, 1], chosen[:, 2] * 1e6, "C0" + style, label=f"UP, {label}")
            axis.plot(chosen[:, 1], -chosen[:, 3] * 1e6, "C3" + style, label=f"DN, {label}")
        axis.set_title(corner)
        axis.set_xlabel("OUT (V)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6)
    axes[0].set_ylabel("source current (uA)")
    save(figure, os.path.join(out, "plot_currents.png"), run)


def charge_skew(folder, parameters, out, run):
    """Charge of one comparison against skew: the inl bench's points and the model."""
    text = read(os.path.join(folder, "spec", "inl", "tt", "run.log"))
    points = np.array([[float(value) for value in row] for row in
                       re.findall(rf"(?m)^inl_point ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)])
    if len(points) != 21:
        raise PlotError(f"the inl log has {len(points)} points, not 21")
    skews = np.linspace(-245, 245, 99) * NS
    predicted = [model.comparison_in_filter(parameters, skew, records.centre(parameters))[0] for skew in skews]
    fitted = np.polyfit(points[:, 0] * NS, points[:, 1], 1)
    error = points[:, 1] - np.polyval(fitted, points[:, 0] * NS)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.plot(skews / NS, np.array(predicted) * 1e12, "C7-", label="model")
    left.plot(points[:, 0], points[:, 1] * 1e12, "C0o", markersize=4, label="transistors (inl bench)")
    left.set_xlabel("skew, REF leading (ns)")
    left.set_ylabel("charge (pC)")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.plot(points[:, 0], 100 * error / (ICP * 200 * NS), "C0o-", markersize=4)
    right.set_xlabel("skew, REF leading (ns)")
    right.set_ylabel("INL (% of Icp x 200 ns)")
    right.grid(alpha=0.3)
    save(figure, os.path.join(out, "plot_charge_skew.png"), run)


def samples(folder, out, run):
    """Trimmed and code-16 mismatch of the 30 mismatch samples at tt."""
    rows = []
    for index in range(1, 31):
        text = read(os.path.join(folder, "spec", "trim", f"tt_sample_{index}", "command.log"))
        rows.append((figure_of(text, "mismatch_raw_pct"), figure_of(text, "mismatch_pct"), figure_of(text, "code")))
    rows = np.array(rows)
    figure, axis = plt.subplots(figsize=(8, 3.2))
    numbers = np.arange(1, 31)
    axis.bar(numbers - 0.2, rows[:, 0], 0.4, color="C7", label="code 16")
    axis.bar(numbers + 0.2, rows[:, 1], 0.4, color="C0", label="trimmed")
    axis.axhline(3, color="C3", linewidth=1, label="limit, 3%")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("worst |mismatch| over range (%)")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, axis="y")
    save(figure, os.path.join(out, "plot_samples.png"), run)


def wake(folder, out, run):
    """Standby, wake and the first comparisons of the function bench at tt."""
    path = os.path.join(folder, "spec", "function", "tt", "function.txt")
    data = np.loadtxt(path, skiprows=1) if os.path.isfile(path) else None
    if data is None or data.ndim != 2 or data.shape[1] != 7:
        raise PlotError(f"{path} is missing or not the function bench's time and six traces")
    time, ref, fb, hold, _, current, out_v = data.T
    shown = time < 4e-6
    figure, axes = plt.subplots(4, 1, figsize=(8, 5.5), sharex=True)
    axes[0].plot(time[shown] / 1e-6, hold[shown], "C2")
    axes[0].set_ylabel("HOLD (V)")
    axes[1].plot(time[shown] / 1e-6, ref[shown], "C0", label="REF")
    axes[1].plot(time[shown] / 1e-6, fb[shown], "C1--", label="FB")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="upper right")
    axes[2].plot(time[shown] / 1e-6, current[shown] * 1e6, "C3")
    axes[2].set_ylabel("OUT current (uA)")
    axes[3].plot(time[shown] / 1e-6, out_v[shown], "C4")
    axes[3].set_ylabel("OUT (V)")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "plot_wake.png"), run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run's folder, such as build/signoff/sissyncpump")
    parser.add_argument("run", help="words that name the run, printed on each plot")
    parser.add_argument("--out", default=os.path.dirname(os.path.abspath(__file__)))
    options = parser.parse_args()
    try:
        parameters = model.Parameters.load(os.path.join(options.folder, "spec", "model", "tt", "parameters.json"))
        currents(options.folder, options.out, options.run)
        charge_skew(options.folder, parameters, options.out, options.run)
        samples(options.folder, options.out, options.run)
        wake(options.folder, options.out, options.run)
    except (PlotError, model.ModelError, OSError, ValueError) as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
