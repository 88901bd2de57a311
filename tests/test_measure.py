"""Bench measurements on signals with known answers."""

import math

import numpy as np
import pytest

from sissyncpump.measure import (Comparison, MeasureError, awake_spans, charge, charge_ratios, edges, ideal_pfd,
                                 inl_percent, lead_balance, level_at, rising_edges, wake_comparisons, wake_modes,
                                 wake_ratios, windows)

NS = 1e-9
ICP = 50e-6


def square(period, lead, stop, step=0.1 * NS):
    """A 0/1 square wave with its first rise at lead."""
    times = np.arange(0, stop, step)
    return times, (((times - lead) % period) < period / 2).astype(float) * (times >= lead)


def test_edges_of_a_ramp():
    times = np.array([0, 1, 2, 3, 4]) * NS
    values = np.array([0, 1, 0, 1, 1.0])
    assert edges(times, values, 0.25) == pytest.approx([0.25 * NS, 1.75 * NS, 2.25 * NS])


def test_level_at_interpolates_and_refuses_outside():
    assert level_at([0, 1], [0, 2], 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        level_at([0, 1], [0, 2], 2)


def test_charge_of_a_constant_current():
    times = np.linspace(0, 200 * NS, 21)
    assert charge(times, np.full(21, ICP), 50 * NS, 150 * NS) == pytest.approx(ICP * 100 * NS)


def test_charge_of_a_pulse_keeps_its_sign():
    times = np.array([0, 10, 10.001, 60, 60.001, 100]) * NS
    current = np.array([0, 0, -ICP, -ICP, 0, 0])
    assert charge(times, current, 0, 100 * NS) == pytest.approx(-ICP * 50 * NS, rel=1e-4)


@pytest.mark.parametrize("times, current", [(None, [1, 2]), ([0, 1], "ab"), ([0, 1], [1, math.nan]), ([0, 1, 2], [1, 2]),
                                            ([1, 0], [0, 0])])
def test_charge_refuses_a_broken_trace(times, current):
    with pytest.raises(MeasureError):
        charge(times, current, 0, 1)


def test_charge_refuses_a_window_outside_the_trace():
    with pytest.raises(MeasureError):
        charge([0, 1], [1, 1], 0.5, 2)


def test_ideal_pfd_of_a_lead_and_of_a_lag():
    ref = [0, 250 * NS, 500 * NS]
    fb = [50 * NS, 300 * NS, 550 * NS]
    assert ideal_pfd(ref, fb) == [Comparison(0, 50 * NS, 1), Comparison(250 * NS, 300 * NS, 1), Comparison(500 * NS, 550 * NS, 1)]
    lag = ideal_pfd(fb, ref)
    assert [pulse.sign for pulse in lag] == [-1, -1, -1]
    assert [pulse.width for pulse in lag] == pytest.approx([50 * NS] * 3)


def test_ideal_pfd_of_unequal_leads_in_both_orders():
    up = ideal_pfd([0, 250 * NS], [20 * NS, 330 * NS])
    assert [(pulse.sign, round(pulse.width / NS)) for pulse in up] == [(1, 20), (1, 80)]
    down = ideal_pfd([20 * NS, 330 * NS], [0, 250 * NS])
    assert [(pulse.sign, round(pulse.width / NS)) for pulse in down] == [(-1, 20), (-1, 80)]


def test_ideal_pfd_extends_a_pulse_through_a_second_edge():
    assert ideal_pfd([0, 10 * NS], [30 * NS]) == [Comparison(0, 30 * NS, 1)]


@pytest.mark.parametrize("ref, fb", [(None, [1]), ([0, "x"], [1]), ([0, math.nan], [1])])
def test_ideal_pfd_refuses_broken_edges(ref, fb):
    with pytest.raises(MeasureError):
        ideal_pfd(ref, fb)


def test_windows_close_halfway_between_comparisons():
    pulses = [Comparison(10, 20, 1), Comparison(40, 50, -1)]
    assert windows(pulses, 0, 100) == [(0, 30), (30, 100)]
    with pytest.raises(MeasureError):
        windows([], 0, 1)
    with pytest.raises(MeasureError):
        windows(pulses, 15, 100)


def pump(pulses, times, scale=1.0):
    current = np.zeros_like(times)
    for pulse in pulses:
        current[(times >= pulse.start) & (times < pulse.end)] = pulse.sign * ICP * scale
    return current


def test_charge_ratios_of_an_ideal_a_halved_and_a_reversed_pump():
    ref_times, ref = square(500 * NS, 20 * NS, 2000 * NS)
    fb_times, fb = square(500 * NS, 70 * NS, 2000 * NS)
    pulses = ideal_pfd(edges(ref_times, ref, 0.5), edges(fb_times, fb, 0.5))
    assert len(pulses) == 8
    times = np.arange(0, 2000 * NS, 0.05 * NS)
    assert charge_ratios(times, pump(pulses, times), pulses, 0, 1990 * NS, ICP) == pytest.approx([1] * 8, abs=0.01)
    assert charge_ratios(times, pump(pulses, times, 0.5), pulses, 0, 1990 * NS, ICP) == pytest.approx([0.5] * 8, abs=0.01)
    assert charge_ratios(times, pump(pulses, times, -1), pulses, 0, 1990 * NS, ICP) == pytest.approx([-1] * 8, abs=0.01)


def test_inl_of_a_line_and_of_a_bump():
    skews = np.linspace(-200, 200, 21) * NS
    assert inl_percent(skews, ICP * skews + 1e-15, ICP * 200 * NS) == pytest.approx(0, abs=1e-9)
    # a bump of 1 in the middle of three points leaves residuals of -1/3, 2/3, -1/3
    assert inl_percent([-1, 0, 1], [0, 1, 0], 1) == pytest.approx(200 / 3)
    assert inl_percent([-1, 0, 1], [0, 1, 0], 2) == pytest.approx(100 / 3)


@pytest.mark.parametrize("skews, charges, scale", [([0, 1], [0, 1], 1), ([0, 1, 2], [0, "a", 1], 1), ([0, 1, 2], [0, math.nan, 1], 1),
                                                   ([0, 1, 2], [0, 1, 2], 0), (None, [0, 1, 2], 1)])
def test_inl_refuses_broken_points(skews, charges, scale):
    with pytest.raises(MeasureError):
        inl_percent(skews, charges, scale)


def wake_case(hold_fall, scale=1.0):
    """REF leading FB by 50 ns at 2 MHz, HOLD falling at hold_fall; the pump obeys the ideal PFD after it."""
    times = np.arange(0, 3000 * NS, 0.05 * NS)
    ref = (((times - 100 * NS) % (500 * NS)) < 250 * NS) * (times >= 100 * NS) * 1.8
    fb = (((times - 150 * NS) % (500 * NS)) < 250 * NS) * (times >= 150 * NS) * 1.8
    hold = (times < hold_fall) * 1.8
    pulses = [pulse for pulse in ideal_pfd(edges(times, ref, 0.9), edges(times, fb, 0.9)) if pulse.start > hold_fall]
    return times, ref, fb, hold, pump(pulses, times, scale)


def test_wake_skips_the_pair_in_progress_when_hold_falls():
    times, ref, fb, hold, current = wake_case(1125 * NS)
    (ratios,) = wake_ratios(times, ref, fb, hold, current, ICP)
    # pairs start every 250 ns from 1350 ns; the one from 1100 ns is skipped
    assert len(ratios) == 7
    assert ratios == pytest.approx([1] * 7, abs=0.01)


def test_wake_counts_the_pair_that_starts_after_hold_falls():
    times, ref, fb, hold, current = wake_case(1090 * NS)
    (ratios,) = wake_ratios(times, ref, fb, hold, current, ICP)
    assert len(ratios) == 8


def test_wake_of_a_halved_and_a_reversed_pump():
    times, ref, fb, hold, current = wake_case(1125 * NS, 0.5)
    assert wake_ratios(times, ref, fb, hold, current, ICP)[0] == pytest.approx([0.5] * 7, abs=0.01)
    times, ref, fb, hold, current = wake_case(1125 * NS, -1)
    assert wake_ratios(times, ref, fb, hold, current, ICP)[0] == pytest.approx([-1] * 7, abs=0.01)


def test_awake_spans_of_a_sleep_and_wake():
    times = np.arange(0, 100, 0.5) * 1e-8
    hold = ((times < 20e-8) | ((times >= 50e-8) & (times < 70e-8))) * 1.0
    spans = awake_spans(times, hold, 0.5)
    assert [(round(o * 1e8), round(f * 1e8), round(r * 1e8)) for o, f, r in spans] == [(0, 20, 50), (50, 70, 100)]


@pytest.mark.parametrize("hold", [np.zeros(200), np.ones(200), np.full(200, math.nan)])
def test_awake_spans_refuse_a_hold_that_never_wakes_or_is_broken(hold):
    with pytest.raises(MeasureError):
        awake_spans(np.arange(200) * 1e-8, hold, 0.5)


def leads(dn_ratios, up_ratios):
    """(comparison, ratio) pairs, DN-leading first, 50 ns each."""
    pairs = [(Comparison(index * 500 * NS, index * 500 * NS + 50 * NS, -1), ratio) for index, ratio in enumerate(dn_ratios)]
    offset = len(pairs)
    pairs += [(Comparison((offset + index) * 500 * NS, (offset + index) * 500 * NS + 50 * NS, +1), ratio)
              for index, ratio in enumerate(up_ratios)]
    return pairs


def test_lead_balance_of_a_known_mismatch():
    dn_mean, up_mean, balance = lead_balance(leads([1.02, 1.04], [0.99, 1.01, 1.00]))
    assert dn_mean == pytest.approx(1.03)
    assert up_mean == pytest.approx(1.00)
    assert balance == pytest.approx(100 * 0.03 / 1.015)


def test_lead_balance_of_a_halved_source_in_both_orders():
    assert lead_balance(leads([0.5, 0.5], [1, 1])) == pytest.approx((0.5, 1, 100 * 0.5 / 0.75))
    assert lead_balance(leads([1, 1], [0.5, 0.5])) == pytest.approx((1, 0.5, 100 * 0.5 / 0.75))


def test_lead_balance_of_a_reversed_source():
    assert lead_balance(leads([-1, -1], [1, 1])) == pytest.approx((-1, 1, 200))
    assert lead_balance(leads([-1], [-1])) == pytest.approx((-1, -1, 0))


@pytest.mark.parametrize("pairs", [None, [], leads([1, 1], []), leads([], [1]), leads([1, math.nan], [1]),
                                   leads([1], ["x"]), [(Comparison(0, 1, 0), 1.0)] + leads([1], [1]), ["ab"],
                                   [(None, 1.0)], leads([0], [0])])
def test_lead_balance_refuses_broken_pairs(pairs):
    with pytest.raises(MeasureError):
        lead_balance(pairs)


def test_wake_comparisons_keep_the_sign_of_each_lead():
    times, ref, fb, hold, current = wake_case(1125 * NS, 0.5)
    (pairs,) = wake_comparisons(times, ref, fb, hold, current, ICP)
    assert [pulse.sign for pulse, _ in pairs] == [1] * 7
    assert [ratio for _, ratio in pairs] == pytest.approx([0.5] * 7, abs=0.01)
    (lag,) = wake_comparisons(times, fb, ref, hold, -current, ICP)
    assert [pulse.sign for pulse, _ in lag] == [-1] * 7
    assert [ratio for _, ratio in lag] == pytest.approx([0.5] * 7, abs=0.01)


def test_rising_edges_of_a_square_wave():
    times = np.arange(0, 1000 * NS, 0.5 * NS)
    ref = (((times - 100 * NS) % (500 * NS)) < 225 * NS) * (times >= 100 * NS) * 1.8
    assert rising_edges(times, ref, 0.9) == pytest.approx([100 * NS, 600 * NS], abs=0.5 * NS)
    assert len(edges(times, ref, 0.9)) == 4


def rising_case(edge_level):
    """REF at 45% duty leading FB by 50 ns at 2 MHz; the pump obeys a rising-edge PFD after HOLD falls."""
    times = np.arange(0, 3000 * NS, 0.05 * NS)
    ref = (((times - 100 * NS) % (500 * NS)) < 225 * NS) * (times >= 100 * NS) * 1.8
    fb = (((times - 150 * NS) % (500 * NS)) < 250 * NS) * (times >= 150 * NS) * 1.8
    hold = (times < 1125 * NS) * 1.8
    edge = np.full_like(times, edge_level)
    pulses = [pulse for pulse in ideal_pfd(rising_edges(times, ref, 0.9), rising_edges(times, fb, 0.9)) if pulse.start > 1125 * NS]
    return times, ref, fb, hold, pump(pulses, times), edge


def test_wake_in_the_rising_edge_mode_compares_rising_edges():
    times, ref, fb, hold, current, edge = rising_case(1.8)
    assert wake_modes(times, hold, edge, 0.9) == [True]
    (pairs,) = wake_comparisons(times, ref, fb, hold, current, ICP, edge)
    assert [pulse.width for pulse, _ in pairs] == pytest.approx([50 * NS] * 3, abs=0.1 * NS)
    assert [ratio for _, ratio in pairs] == pytest.approx([1] * 3, abs=0.01)


def test_rising_edge_pump_against_a_double_edge_ideal_misses():
    times, ref, fb, hold, current, edge = rising_case(0)
    assert wake_modes(times, hold, edge, 0.9) == [False]
    (ratios,) = wake_ratios(times, ref, fb, hold, current, ICP, edge)
    assert min(ratios) < 0.1
