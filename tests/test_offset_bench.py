"""Offset bench figures from traces with known charges."""

import math
import os
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import offset  # noqa: E402
from sissyncpump.measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
FC = 1e-15
ICP = 50e-6
VDD = 1.8


def comparisons(edge):
    rises = offset.rising_edges(edge)
    return rises if edge else [rises[0], rises[0] + offset.PERIOD / 2]


def traces(edge, charges, step=5 * PS, fine_end=5 * NS, missing_dn=None, falling=0.0):
    """Time, OUT current, UP and DN of comparisons that each put a known charge into OUT.

    UP and DN overlap 0.9 ns at each comparison; falling adds an UP-only pulse of that width at REF's
    fall of a 45% duty, as a PFD that ignores EDGE would give.
    """
    centres = comparisons(edge)
    grids = [np.arange(0, offset.run_stop(edge) + NS, NS)]
    grids += [centre + np.arange(1.5 * NS, fine_end, step) for centre in centres]
    times = np.unique(np.concatenate(grids))
    current, up, dn = (np.zeros_like(times) for _ in range(3))
    for index, (centre, amount) in enumerate(zip(centres, charges)):
        pulse = (times >= centre + 2.0 * NS) & (times < centre + 2.9 * NS)
        up[pulse] = VDD
        if index != missing_dn:
            dn[pulse] = VDD
        current[pulse] = amount / (0.9 * NS)
    if falling:
        for centre in offset.rising_edges(edge):
            pulse = (times >= centre + 225 * NS) & (times < centre + 225 * NS + falling)
            up[pulse] = VDD
            current[pulse] = ICP
    return times, current, up, dn


@pytest.mark.parametrize("charges", [(2 * FC, -3 * FC), (-3 * FC, 2 * FC)])
def test_rising_offset_is_the_worst_single_comparison(charges):
    result = offset.measure(*traces(1, charges), VDD / 2, 1)
    print(f"rising charges {charges[0] / FC:+.0f}, {charges[1] / FC:+.0f} fC: offset {result.offset / PS:.2f} ps")
    assert result.charges == pytest.approx(list(charges), rel=0.02)
    assert result.offset == pytest.approx(60 * PS, rel=0.02)
    assert result.pair is None
    assert result.overlap == pytest.approx(0.9 * NS, rel=0.02)
    assert [time for pair in result.delays for time in pair] == pytest.approx([2.0 * NS, 2.9 * NS] * 2, abs=10 * PS)


def test_rising_offset_of_one_charge_is_not_halved():
    result = offset.measure(*traces(1, (3 * FC, 3 * FC)), VDD / 2, 1)
    assert result.offset == pytest.approx(60 * PS, rel=0.02)


def test_rising_window_holds_a_falling_comparison():
    result = offset.measure(*traces(1, (0, 0), falling=25 * NS), VDD / 2, 1)
    print(f"falling comparison kept: offset {result.offset / NS:.2f} ns, UP or DN high {result.stray / NS:.2f} ns away")
    assert result.offset == pytest.approx(25 * NS, rel=0.01)
    assert result.stray == pytest.approx(50 * NS, rel=0.01)


@pytest.mark.parametrize("charges", [(1 * FC, 0.5 * FC), (0.5 * FC, 1 * FC)])
def test_both_edges_give_the_pair_figure(charges):
    result = offset.measure(*traces(0, charges), VDD / 2, 0)
    print(f"pair of {charges[0] / FC:+.1f} and {charges[1] / FC:+.1f} fC: {result.pair / PS:+.2f} ps")
    assert result.pair == pytest.approx(-15 * PS, rel=0.02)
    assert result.offset == pytest.approx(15 * PS, rel=0.02)


def test_pair_figure_keeps_its_sign():
    result = offset.measure(*traces(0, (-1 * FC, -0.5 * FC)), VDD / 2, 0)
    assert result.pair == pytest.approx(15 * PS, rel=0.02)
    assert result.offset == pytest.approx(15 * PS, rel=0.02)


@pytest.mark.parametrize("edge, missing", [(1, 0), (1, 1), (0, 1)])
def test_a_missing_overlap_fails(edge, missing):
    with pytest.raises(MeasureError, match="overlap"):
        offset.measure(*traces(edge, (1 * FC, 1 * FC), missing_dn=missing), VDD / 2, edge)


@pytest.mark.parametrize("step, fine_end", [(20 * PS, 5 * NS), (5 * PS, 3.2 * NS)])
def test_a_coarse_step_across_a_comparison_fails(step, fine_end):
    with pytest.raises(MeasureError, match="step"):
        offset.measure(*traces(1, (1 * FC, 1 * FC), step=step, fine_end=fine_end), VDD / 2, 1)


def test_garbled_traces_fail():
    times, current, up, dn = traces(1, (1 * FC, 1 * FC))
    broken = current.copy()
    broken[len(broken) // 2] = math.nan
    with pytest.raises(MeasureError):
        offset.measure(times, broken, up, dn, VDD / 2, 1)
    with pytest.raises(MeasureError):
        offset.measure(times, current[:-5], up, dn, VDD / 2, 1)
    with pytest.raises(MeasureError):
        offset.measure(times, None, up, dn, VDD / 2, 1)


def test_rising_deck_sets_edge_and_ticks_the_rises_alone():
    corner = types.SimpleNamespace(root="/project")
    lines, stop = offset.deck(corner, 0.45, 1)
    text = "\n".join(lines)
    rises = offset.rising_edges(1)
    print(f"rising deck: comparisons at {[round(rise / NS) for rise in rises]} ns, run to {stop / NS:.0f} ns")
    assert "xdut ref fb active hold edge " in text
    assert "vedge_src edge_src 0 0" in text
    assert "xfilter filt 0 loop_filter\n" in text + "\n"
    assert f"{offset.PERIOD * 0.45 / NS - 0.1}n" in text
    corners = [float(word[:-1]) * NS for word in text.split() if word.endswith("n") and word[:-1].replace(".", "").isdigit()]
    for rise in rises:
        near = sorted(time for time in corners if rise - 0.5 * NS < time < rise + 10 * NS)
        assert near[0] <= rise - 0.2 * NS + 1e-15 and near[-1] >= rise + 8 * NS - 1e-15
        assert max(np.diff(near)) <= 5 * PS * 1.001
    assert not any(rise + 200 * NS < time < rise + 300 * NS for rise in rises for time in corners)
    assert stop == pytest.approx(rises[-1] + offset.PERIOD - 20 * NS)


def test_rising_deck_takes_the_scaled_filter():
    corner = types.SimpleNamespace(root="/project")
    lines, _ = offset.deck(corner, 0.45, 1, "loop_filter_rising")
    print("scaled filter deck: " + next(line for line in lines if line.startswith("xfilter")))
    assert "xfilter filt 0 loop_filter_rising" in lines
    assert "xfilter filt 0 loop_filter" not in lines


def test_both_edges_refuse_a_coarse_step():
    with pytest.raises(MeasureError):
        offset.measure(*traces(0, (1 * FC, 0.5 * FC), step=20 * PS), VDD / 2, 0)
    result = offset.measure(*traces(0, (1 * FC, 0.5 * FC), step=5 * PS), VDD / 2, 0)
    print(f"both edges at a 5 ps step: pair {result.pair / PS:.2f} ps")
    assert result.pair == pytest.approx(-15 * PS, rel=0.02)
