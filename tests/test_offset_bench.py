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


LIMITS = (0.7, VDD - 0.45)


def comparisons(edge):
    rises = offset.rising_edges(edge)
    return rises if edge else [rises[0], rises[0] + offset.PERIOD / 2]


def traces(edge, charges, step=5 * PS, fine_end=5 * NS, missing_dn=None, falling=0.0, extra=offset.EXTRA_LEAD + 3 * NS):
    """Time, OUT current, UP and DN of comparisons that each put a known charge into OUT.

    UP and DN overlap 0.9 ns at each comparison; falling adds an UP-only pulse of that width at REF's
    fall of a 45% duty, as a PFD that ignores EDGE would give. In the rising-edge mode the extra FB
    edge sets DN for the extra width, up to the overlap of the REF rise that follows it.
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
    if edge and extra:
        stop = offset.rise(offset.SLIPPED) + 2.9 * NS
        dn[(times >= stop - extra) & (times < stop)] = VDD
        up[(times >= stop - 0.9 * NS) & (times < stop)] = VDD
    return times, current, up, dn


def output(times, low=0.9, high=1.1, before=1.0):
    """OUT at high from the extra FB edge for a period, at low after it."""
    start = offset.rise(offset.SLIPPED) - offset.EXTRA_LEAD
    return np.where(times < start, before, np.where(times < start + offset.PERIOD, high, low))


def measure(edge, charges, out_low=0.9, out_high=1.1, out_before=1.0, **options):
    times, current, up, dn = traces(edge, charges, **options)
    out = output(times, out_low, out_high, out_before)
    return offset.measure(times, current, up, dn, VDD / 2, edge, out, LIMITS)


def test_rising_bench_measures_each_phase_twice_around_the_extra_edge():
    rises = offset.rising_edges(1)
    extra = offset.rise(offset.SLIPPED) - offset.EXTRA_LEAD
    print(f"rising comparisons at {[round(rise / NS) for rise in rises]} ns, extra FB edge at {extra / NS:.0f} ns")
    assert len(rises) == 2 * offset.RISING_MEASURED
    assert max(rises[:2]) + offset.PERIOD - 50 * NS < extra < min(rises[2:]) - offset.PERIOD
    assert offset.rising_edges(0) == [offset.FIRST_EDGE + offset.MEASURED * offset.PERIOD]


@pytest.mark.parametrize("charges, phases", [
    ((2 * FC, -3 * FC, 0.5 * FC, 1 * FC), (60 * PS, 20 * PS)),
    ((0.5 * FC, 0.7 * FC, 2.575 * FC, -0.895 * FC), (14 * PS, 51.5 * PS)),
    ((-0.7 * FC, 0.95 * FC, -0.895 * FC, 2.575 * FC), (19 * PS, 51.5 * PS)),
])
def test_rising_offset_is_the_worse_phase(charges, phases):
    result = measure(1, charges)
    print(f"rising charges {', '.join(f'{value / FC:+.3f}' for value in charges)} fC: "
          f"in phase {result.phases[0] / PS:.2f} ps, antiphase {result.phases[1] / PS:.2f} ps, offset {result.offset / PS:.2f} ps")
    assert result.charges == pytest.approx(list(charges), rel=0.02)
    assert result.phases == pytest.approx(list(phases), rel=0.02)
    assert result.offset == pytest.approx(max(phases), rel=0.02)
    assert result.pair is None
    assert result.overlap == pytest.approx(0.9 * NS, rel=0.02)
    assert [time for pair in result.delays for time in pair] == pytest.approx([2.0 * NS, 2.9 * NS] * 4, abs=10 * PS)
    assert result.extra == pytest.approx(offset.EXTRA_LEAD + 3 * NS, rel=0.01)
    assert result.out_span == (0.9, 1.1)


def test_rising_offset_of_one_charge_is_not_halved():
    result = measure(1, (3 * FC,) * 4)
    assert result.offset == pytest.approx(60 * PS, rel=0.02)


def test_rising_window_holds_a_falling_comparison():
    result = measure(1, (0,) * 4, falling=25 * NS)
    print(f"falling comparison kept: offset {result.offset / NS:.2f} ns, UP or DN high {result.stray / NS:.2f} ns away")
    assert result.offset == pytest.approx(25 * NS, rel=0.01)
    assert result.stray == pytest.approx(100 * NS, rel=0.01)


@pytest.mark.parametrize("width", [0, 20 * NS, 300 * NS])
def test_an_extra_fb_edge_that_did_not_set_dn_fails(width):
    with pytest.raises(MeasureError, match="extra FB edge"):
        measure(1, (1 * FC,) * 4, extra=width)


@pytest.mark.parametrize("low, high", [(0.65, 1.1), (0.9, 1.4), (0.9, math.nan)])
def test_out_outside_the_range_after_the_extra_edge_fails(low, high):
    with pytest.raises(MeasureError, match="OUT"):
        measure(1, (1 * FC,) * 4, out_low=low, out_high=high)


def test_out_before_the_extra_edge_is_not_judged():
    result = measure(1, (1 * FC,) * 4, out_before=0.2)
    assert result.out_span == (0.9, 1.1)


def test_rising_mode_needs_out():
    times, current, up, dn = traces(1, (1 * FC,) * 4)
    with pytest.raises(MeasureError, match="OUT"):
        offset.measure(times, current, up, dn, VDD / 2, 1)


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


@pytest.mark.parametrize("missing", [0, 1, 2, 3])
def test_a_missing_rising_overlap_fails(missing):
    with pytest.raises(MeasureError, match="overlap"):
        measure(1, (1 * FC,) * 4, missing_dn=missing)


def test_a_missing_pair_overlap_fails():
    with pytest.raises(MeasureError, match="overlap"):
        offset.measure(*traces(0, (1 * FC, 1 * FC), missing_dn=1), VDD / 2, 0)


@pytest.mark.parametrize("step, fine_end", [(20 * PS, 5 * NS), (5 * PS, 3.2 * NS)])
def test_a_coarse_step_across_a_comparison_fails(step, fine_end):
    with pytest.raises(MeasureError, match="step"):
        measure(1, (1 * FC,) * 4, step=step, fine_end=fine_end)


def test_a_coarse_step_in_antiphase_alone_fails():
    times, current, up, dn = traces(1, (1 * FC,) * 4)
    late = offset.rising_edges(1)[-1]
    keep = (times < late + 1.5 * NS) | (times > late + 5 * NS) | (np.round((times - late) / PS) % 20 == 0)
    times, current, up, dn = times[keep], current[keep], up[keep], dn[keep]
    with pytest.raises(MeasureError, match="step"):
        offset.measure(times, current, up, dn, VDD / 2, 1, output(times), LIMITS)


def test_garbled_traces_fail():
    times, current, up, dn = traces(1, (1 * FC,) * 4)
    out = output(times)
    broken = current.copy()
    broken[len(broken) // 2] = math.nan
    with pytest.raises(MeasureError):
        offset.measure(times, broken, up, dn, VDD / 2, 1, out, LIMITS)
    with pytest.raises(MeasureError):
        offset.measure(times, current[:-5], up, dn, VDD / 2, 1, out, LIMITS)
    with pytest.raises(MeasureError):
        offset.measure(times, None, up, dn, VDD / 2, 1, out, LIMITS)
    with pytest.raises(MeasureError):
        offset.measure(times, current, up, dn, VDD / 2, 1, out[:-5], LIMITS)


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
    tick = text[text.index("vtick tick 0 pwl("):text.index("rtick")]
    corners = [float(word[:-1]) * NS for word in tick.split() if word.endswith("n") and word[:-1].replace(".", "").isdigit()]
    for rise in rises:
        near = sorted(time for time in corners if rise - 0.5 * NS < time < rise + 10 * NS)
        assert near[0] <= rise - 0.2 * NS + 1e-15 and near[-1] >= rise + 8 * NS - 1e-15
        assert max(np.diff(near)) <= 5 * PS * 1.001
    assert not any(rise + 200 * NS < time < rise + 300 * NS for rise in rises for time in corners)
    assert stop == pytest.approx(rises[-1] + offset.PERIOD - 20 * NS)
    assert lines[-1].endswith(" v(out)")


def test_rising_deck_adds_one_fb_pulse():
    corner = types.SimpleNamespace(root="/project")
    lines, stop = offset.deck(corner, 0.45, 1)
    source = next(line for line in lines if line.startswith("vfb_src"))
    points = source.replace("+", " ").replace("pwl(", " ").replace(")", " ").split()[3:]
    times = [float(word.rstrip("n")) * (NS if word.endswith("n") else 1) for word in points[0::2]]
    levels = points[1::2]
    rises = [(early + late) / 2 for early, late, before, after in zip(times, times[1:], levels, levels[1:])
             if before == "0" and after == "{vdd}"]
    expected = sorted([offset.rise(index) for index in range(int((stop - offset.FIRST_EDGE) // offset.PERIOD) + 1)]
                      + [offset.rise(offset.SLIPPED) - offset.EXTRA_LEAD])
    print(f"FB rises {len(rises)}, the extra one at {expected[offset.SLIPPED] / NS:.0f} ns")
    assert rises == pytest.approx(expected, abs=1 * PS)


def test_both_edges_deck_keeps_its_pulse_source():
    corner = types.SimpleNamespace(root="/project")
    lines, stop = offset.deck(corner, 0.5, 0)
    text = "\n".join(lines)
    assert "vfb_src fb_src 0 pulse(0 {vdd} 599.95n 0.1n 0.1n " in text
    assert ".save i(vsense) i(vforce) v(xdut.up) v(xdut.dn)" == lines[-1]
    assert stop == pytest.approx(offset.rise(offset.MEASURED) + offset.PERIOD - 20 * NS)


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
