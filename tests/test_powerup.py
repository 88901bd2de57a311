"""Power-up bench measurements on traces with known answers."""

import dataclasses
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from sissyncpump.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("powerup", ROOT / "benches" / "powerup.py")
powerup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(powerup)

US = 1e-6
NS = 1e-9
VDD = 1.8


def exponential(tau, stop, final=50e-6, step=0.1 * US):
    times = np.arange(0, stop + step / 2, step)
    return times, final * (1 - np.exp(-times / tau))


def test_settle_time_of_an_exponential():
    times, current = exponential(40 * US, 2000 * US)
    assert powerup.settle_time(times, current, 2e-3, 10 * US) == pytest.approx(40 * US * np.log(500) - 10 * US, rel=1e-3)


def test_settle_time_of_an_overshoot_from_above():
    times, current = exponential(40 * US, 2000 * US, final=-50e-6)
    current = current * (1 - 3 * np.exp(-times / (40 * US)))
    settle = powerup.settle_time(times, current, 2e-3, 0)
    assert abs(current[times >= settle][0] / current[-1] - 1) <= 2.1e-3
    assert abs(current[times < settle - 1 * US][-1] / current[-1] - 1) > 2e-3


def test_settle_time_is_zero_inside_the_band():
    times = np.linspace(0, 1, 11)
    values = np.where(times < 0.3, 2.0, 1.0)
    assert powerup.settle_time(times, values, 2e-3, 0.5) == 0


@pytest.mark.parametrize("values", [np.zeros(11), np.full(11, np.nan)])
def test_settle_time_refuses_a_trace_with_no_final_value(values):
    with pytest.raises(MeasureError):
        powerup.settle_time(np.linspace(0, 1, 11), values, 2e-3, 0.1)


def test_late_drift_reads_the_last_quarter_only():
    times = np.linspace(0, 1, 101)
    values = np.where(times < 0.7, 2.0, 1.0 + 0.001 * (times - 0.75))
    assert powerup.late_drift(times, values, 0.25) == pytest.approx(0.00025 / values[-1], rel=1e-6)


def pulse(times, begin, end):
    return np.where((times >= begin) & (times < end), VDD, 0.0)


def test_window_opens_at_the_first_fall_after_since():
    times = np.arange(0, 5 * US, 1 * NS)
    closed = VDD - pulse(times, 0.5 * US, 0.6 * US) - pulse(times, 2.0 * US, 5 * US)
    assert powerup.window_opens(times, closed, VDD / 2, 1 * US) == pytest.approx(2.0 * US, abs=1 * NS)


def test_window_opens_refuses_a_window_that_stays_shut():
    times = np.arange(0, 5 * US, 1 * NS)
    closed = VDD - pulse(times, 0.5 * US, 0.6 * US)
    with pytest.raises(MeasureError, match="never opened"):
        powerup.window_opens(times, closed, VDD / 2, 1 * US)


@pytest.mark.parametrize("lead", [50 * NS, -50 * NS, -450 * NS])
def test_first_comparison_is_the_up_less_dn_width(lead):
    times = np.arange(0, 3 * US, 0.1 * NS)
    begin = 1 * US
    reset = begin + abs(lead)
    leading, lagging = pulse(times, begin, reset + 1 * NS), pulse(times, reset, reset + 1 * NS)
    later = pulse(times, 2 * US, 2.1 * US)
    up, dn = (leading, lagging + later) if lead > 0 else (lagging, leading + later)
    first, width = powerup.first_comparison(times, up, dn, VDD / 2, 0.5 * US, 0.6 * US)
    assert first == pytest.approx(begin, abs=0.1 * NS)
    assert width == pytest.approx(lead, abs=0.2 * NS)


def test_first_comparison_ignores_pulses_before_the_release():
    times = np.arange(0, 3 * US, 0.1 * NS)
    up = pulse(times, 0.2 * US, 0.5 * US) + pulse(times, 1 * US, 1.05 * US)
    dn = pulse(times, 1.049 * US, 1.05 * US)
    assert powerup.first_comparison(times, up, dn, VDD / 2, 0.6 * US, 0.4 * US)[1] == pytest.approx(49 * NS, abs=0.2 * NS)


@pytest.mark.parametrize("stop, message", [(1.2 * US, "ends inside"), (0.9 * US, "no UP or DN")])
def test_first_comparison_refuses_a_short_run(stop, message):
    times = np.arange(0, stop, 0.1 * NS)
    up = pulse(times, 1 * US, 1.05 * US)
    with pytest.raises(MeasureError, match=message):
        powerup.first_comparison(times, up, np.zeros_like(up), VDD / 2, 0.5 * US, 0.4 * US)


def test_first_comparison_refuses_a_garbled_trace():
    times = np.arange(0, 3 * US, 0.1 * NS)
    up = pulse(times, 1 * US, 1.05 * US)
    dn = np.full_like(up, np.nan)
    with pytest.raises(MeasureError):
        powerup.first_comparison(times, up, dn, VDD / 2, 0.5 * US, 0.4 * US)


def test_worst_error_picks_the_farthest_start():
    results = {"a": (49.5 * NS, 50 * NS), "b": (-51.2 * NS, -50 * NS), "c": (-300 * NS, 200 * NS)}
    error, name = powerup.worst_error(results)
    assert name == "c"
    assert error == pytest.approx(500 * NS)


@pytest.mark.parametrize("results", [{}, {"a": (float("nan"), 50 * NS)}])
def test_worst_error_refuses_no_or_garbled_starts(results):
    with pytest.raises(MeasureError):
        powerup.worst_error(results)


def levels_after(points, time):
    values = [float(word) for word in points.split()[1::2]]
    moments = [float(word.rstrip("n")) * NS for word in points.split()[0::2]]
    return np.interp(time, moments, values)


@pytest.mark.parametrize("stopped", [0, 1])
@pytest.mark.parametrize("duty", [0.2, 0.45, 0.8])
def test_clock_stands_still_then_runs_on_its_rising_edges(stopped, duty):
    period = 1 * US
    first_rise = powerup.CLOCK_START + 0.3 * US
    points = powerup.clock_points(stopped, first_rise, duty, period, powerup.CLOCK_START + 5 * US, VDD)
    assert levels_after(points, powerup.CLOCK_START - 1 * NS) == stopped * VDD
    for cycle in range(1, 4):
        rise = first_rise + cycle * period
        assert levels_after(points, rise - 1 * NS) == 0
        assert levels_after(points, rise + 1 * NS) == VDD
        assert levels_after(points, rise + duty * period + 1 * NS) == 0
    moments = [float(word.rstrip("n")) * NS for word in points.split()[0::2]]
    first_edge = min(moment for moment in moments if moment > 0)
    assert powerup.CLOCK_START <= first_edge
    assert levels_after(points, first_edge + 1 * NS) != stopped * VDD


@pytest.mark.parametrize("start", powerup.START_SETS["ci"], ids=lambda start: start.name)
def test_each_relation_starts_from_both_stops(start):
    twin = [other for other in powerup.START_SETS["ci"]
            if other != start and dataclasses.replace(other, fb_stopped=start.fb_stopped) == start]
    assert len(twin) == 1
    assert (twin[0].ref_stopped == twin[0].fb_stopped) != (start.ref_stopped == start.fb_stopped)


@pytest.mark.parametrize("stopped, rising, answer", [(1, False, 1.0), (1, True, 1.5), (0, False, 0.5), (0, True, 0.5)])
def test_first_compared_edge_skips_a_fall_in_the_rising_edge_mode(stopped, rising, answer):
    points = powerup.clock_points(stopped, powerup.CLOCK_START + 0.3 * US, 0.5, 1 * US, 3 * US, VDD)
    assert powerup.first_compared_edge(points, VDD / 2, rising) == pytest.approx(answer * US, abs=0.01 * NS)


def test_first_compared_edge_refuses_a_clock_that_never_rises():
    with pytest.raises(MeasureError, match="no such edge"):
        powerup.first_compared_edge("0n 1.8 1000n 1.8 1000.1n 0", VDD / 2, True)
