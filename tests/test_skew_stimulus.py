"""Layout of the skew benches' stimulus."""

import os
import re
import sys

import pytest

BENCHES = os.path.join(os.path.dirname(__file__), "..", "benches")
sys.path.insert(0, BENCHES)
import stimulus  # noqa: E402

NS = 1e-9
PS = 1e-12
SKEW_ORDER = [0, 0, 50 * PS, 50 * PS, -50 * PS, -50 * PS]
"""Skew of the comparisons measured as edges 2 to 7, in the order that the gain ratios pair them."""


def seconds(word):
    return float(word[:-1]) * NS if word.endswith("n") else float(word)


def parse(lines):
    """REF and FB edges as (time, rising), tick corners, parameters, from the generated text."""
    text = "\n".join(lines).replace("\n+", " ")
    found = {}
    for name in ("vref_src", "vfb_src", "vtick"):
        body = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)", text)[1].split()
        found[name] = [(seconds(time), level) for time, level in zip(body[0::2], body[1::2])]
    parameters = {key: seconds(value) for key, value in re.findall(r"(\w+)=(\d+(?:\.\d+)?n)\b", text)}
    inputs = {}
    for name in ("vref_src", "vfb_src"):
        points = found[name]
        inputs[name] = [((before[0] + after[0]) / 2, after[1] != "0") for before, after in zip(points, points[1:])
                        if before[1] != after[1]]
    return inputs["vref_src"], inputs["vfb_src"], [time for time, _ in found["vtick"][1:]], parameters


def windows(parameters):
    return [(parameters[f"t{index}"] - parameters["window_before"], parameters[f"t{index}"] + parameters["window_after"])
            for index in range(2, 8)]


@pytest.mark.parametrize("bench, name", [("skew", "skew_stim.sp"), ("skew_rising", "skew_rising_stim.sp")])
def test_committed_stimulus_is_current(bench, name):
    made = {"skew": stimulus.skew_bench, "skew_rising": stimulus.skew_rising_bench}[bench]()
    with open(os.path.join(BENCHES, name)) as stream:
        committed = stream.read()
    print(f"{name}: {len(committed.splitlines())} lines")
    assert committed == "\n".join(made) + "\n", f"run make stimulus: {name} is stale"


def test_rising_windows_hold_one_rising_comparison_each():
    ref, fb, _, parameters = parse(stimulus.skew_rising_bench())
    ref_rises = [time for time, rising in ref if rising]
    fb_rises = [time for time, rising in fb if rising]
    skews = []
    for start, stop in windows(parameters):
        inside = [time for time in ref_rises if start < time < stop]
        partners = [time for time in fb_rises if start < time < stop]
        assert len(inside) == 1 and len(partners) == 1
        skews.append(partners[0] - inside[0])
        following = min((time for time in ref_rises + fb_rises if time > inside[0] + 1 * NS), default=None)
        if following is None:
            print(f"window {start / NS:.0f} to {stop / NS:.0f} ns: skew {skews[-1] / PS:+.0f} ps, the last")
            continue
        print(f"window {start / NS:.0f} to {stop / NS:.0f} ns: skew {skews[-1] / PS:+.0f} ps, "
              f"next rise {(following - stop) / NS:.0f} ns after it closes")
        assert following - stop >= 40 * NS
    assert skews == pytest.approx(SKEW_ORDER, abs=0.01 * PS)
    assert windows(parameters)[-1][1] <= parameters["tstop"] - 5 * NS


def test_rising_stimulus_keeps_the_skew_on_falls():
    ref, fb, _, _ = parse(stimulus.skew_rising_bench())
    assert [rising for _, rising in ref] == [rising for _, rising in fb]
    skews = [fb_time - ref_time for (ref_time, _), (fb_time, _) in zip(ref, fb)]
    assert skews[0::2] == pytest.approx(skews[1::2], abs=0.01 * PS)
    falls = [time for time, rising in ref if not rising]
    rises = [time for time, rising in ref if rising]
    assert [fall - rise for rise, fall in zip(rises, falls)] == pytest.approx([250 * NS] * len(rises))


def test_both_edge_windows_pair_rise_and_fall():
    ref, fb, _, parameters = parse(stimulus.skew_bench())
    kinds, skews = [], []
    for start, stop in windows(parameters):
        inside = [(time, rising) for time, rising in ref if start < time < stop]
        partners = [time for time, _ in fb if start < time < stop]
        assert len(inside) == 1 and len(partners) == 1
        kinds.append(inside[0][1])
        skews.append(partners[0] - inside[0][0])
    assert kinds == [True, False] * 3
    assert skews == pytest.approx(SKEW_ORDER, abs=0.01 * PS)


@pytest.mark.parametrize("bench, span", [(stimulus.skew_bench, 8 * NS), (stimulus.skew_rising_bench, 8 * NS)])
def test_ticks_hold_the_step_across_each_comparison(bench, span):
    _, _, corners, parameters = parse(bench())
    for index in range(2, 8):
        edge = parameters[f"t{index}"]
        near = [time for time in corners if edge - 1 * NS < time < edge + 10 * NS]
        steps = [after - before for before, after in zip(near, near[1:])]
        print(f"{bench.__name__}: edge {index} fine from {(near[0] - edge) / NS:+.2f} to {(near[-1] - edge) / NS:+.2f} ns")
        assert near[0] <= edge - 0.2 * NS + 1e-15 and near[-1] >= edge + span - 1e-15
        assert max(steps) <= 5 * PS * 1.001
