"""Power-up bench measurements on traces with known answers."""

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


def traces(prevailing_same, crossing, opening, stop=10 * US, step=1 * NS):
    """Clocks from 2 us, a Schmitt output that crosses at crossing, a window that first opens at opening."""
    times = np.arange(0, stop, step)
    ref = np.where(times >= 2 * US, ((times - 2 * US) % US < US / 2) * VDD, 0.0)
    shifted = (times - 2 * US - (0 if prevailing_same else US / 2)) % US < US / 2
    fb = np.where(times >= 2 * US + (0 if prevailing_same else US / 2), shifted * VDD, 0.0)
    same = np.where(np.abs(ref - fb) < VDD / 2, VDD, 0.0)
    start, end = (VDD, 0.0) if prevailing_same else (0.0, VDD)
    schmitt = np.where(times < crossing, start, end)
    closed = np.where((times >= 2 * US) & (times < opening), VDD, 0.0)
    return times, {"ref": ref, "fb": fb, "schmitt": schmitt, "closed": closed, "same": same}


@pytest.mark.parametrize("prevailing_same", [True, False])
def test_relation_times_from_the_first_edge(prevailing_same):
    times, found = traces(prevailing_same, 3.2 * US, 3.3 * US)
    opens, crossing = powerup.relation_times(times, found, VDD / 2, prevailing_same, 1 * US)
    assert opens == pytest.approx(1.3 * US, abs=2 * NS)
    assert crossing == pytest.approx(1.2 * US, abs=2 * NS)


def test_relation_times_refuses_a_window_open_on_the_opposing_relation():
    times, found = traces(False, 3.2 * US, 3.3 * US)
    found["same"] = VDD - found["same"]
    with pytest.raises(MeasureError, match="opposing relation"):
        powerup.relation_times(times, found, VDD / 2, False, 1 * US)


@pytest.mark.parametrize("crossing, opening, message", [(20 * US, 3.3 * US, "ends the run"),
                                                        (0.5 * US, 3.3 * US, "already stood"),
                                                        (3.2 * US, 20 * US, "never opened")])
def test_relation_times_refuses_a_broken_start(crossing, opening, message):
    times, found = traces(True, crossing, opening)
    with pytest.raises(MeasureError, match=message):
        powerup.relation_times(times, found, VDD / 2, True, 1 * US)


def levels_after(points, time):
    values = [float(word) for word in points.split()[1::2]]
    moments = [float(word.rstrip("n")) * NS for word in points.split()[0::2]]
    return np.interp(time, moments, values)


@pytest.mark.parametrize("start", powerup.STARTS, ids=lambda start: start.name)
def test_each_start_opposes_its_clocks(start):
    ref = powerup.clock_points(start.ref_stopped, powerup.CLOCK_START + start.ref_delay, VDD)
    fb = powerup.clock_points(start.fb_stopped, powerup.CLOCK_START + start.fb_delay, VDD)
    before = powerup.CLOCK_START - 1 * US
    assert (levels_after(ref, before) == levels_after(fb, before)) != start.prevailing_same
    for quarter in range(1, 16, 2):
        moment = powerup.CLOCK_START + quarter * powerup.PERIOD / 4
        assert (levels_after(ref, moment) == levels_after(fb, moment)) == start.prevailing_same


@pytest.mark.parametrize("duty", [0.2, 0.8])
@pytest.mark.parametrize("start", powerup.STARTS, ids=lambda start: start.name)
def test_ref_keeps_its_rises_at_any_duty(start, duty):
    steady = powerup.clock_points(start.ref_stopped, powerup.CLOCK_START + start.ref_delay, VDD)
    skewed = powerup.clock_points(start.ref_stopped, powerup.ref_first_edge(start, duty), VDD, duty)
    for period in range(1, 4):
        rise = powerup.CLOCK_START + period * powerup.PERIOD + (start.ref_delay if not start.ref_stopped else 0.0)
        for moment, level in ((rise - 1 * NS, 0), (rise + 1 * NS, VDD), (rise + duty * powerup.PERIOD - 1 * NS, VDD),
                              (rise + duty * powerup.PERIOD + 1 * NS, 0)):
            assert levels_after(skewed, moment) == pytest.approx(level)
        assert levels_after(steady, rise + 1 * NS) == pytest.approx(VDD)
