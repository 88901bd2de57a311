"""Known answers of the pump model."""

import math

import numpy as np
import pytest

from sissyncpump import ICP
from sissyncpump import model

NS = 1e-9


def figures(**changes):
    """An ideal pump: 50 uA each way over the range, a 1 ns overlap, no delays, no injection."""
    base = {
        "out_v": [0.7, 1.0, 1.35],
        "up_a": [ICP] * 3,
        "dn_a": [ICP] * 3,
        "overlap_s": 1 * NS,
        "up_delay_s": 0.0,
        "dn_delay_s": 0.0,
        "injection_v": [0.7, 1.35],
        "injection_c": [0.0, 0.0],
        "leak_v": [0.7, 1.35],
        "leak_a": [1e-12, 2e-12],
        "temp_c": 27,
        "noise_white_a2": 4e-26,
        "noise_filtered_a2": 1e-24,
        "noise_corner_hz": 4e3,
        "noise_flicker_a2": 1e-21,
    }
    base.update(changes)
    return base


def pump(**changes):
    return model.Parameters.from_figures(figures(**changes))


SKEWS = np.array([-20, -10, 0, 10, 20]) * NS


def test_ideal_pump_has_gain_icp_and_no_charge_at_zero_skew():
    ideal = pump()
    print("ideal pump: gain", model.model_gain(ideal, SKEWS, 1.0))
    assert model.model_gain(ideal, SKEWS, 1.0) == pytest.approx(ICP, rel=1e-12)
    assert float(model.charge(ideal, 0.0, 1.0)) == pytest.approx(0.0, abs=1e-20)
    assert float(model.charge(ideal, 10 * NS, 1.0)) == pytest.approx(ICP * 10 * NS, rel=1e-12)
    assert float(model.charge(ideal, -10 * NS, 1.0)) == pytest.approx(-ICP * 10 * NS, rel=1e-12)


def test_up_and_dn_swapped_mirror_the_charge():
    forward = pump(up_a=[52e-6] * 3, dn_a=[48e-6] * 3, up_delay_s=30e-12)
    swapped = pump(up_a=[48e-6] * 3, dn_a=[52e-6] * 3, dn_delay_s=30e-12)
    for skew in [-15 * NS, -1 * NS, 0.0, 2 * NS, 15 * NS]:
        assert float(model.charge(swapped, skew, 1.0)) == pytest.approx(-float(model.charge(forward, -skew, 1.0)), rel=1e-12)
    # REF leading must pump UP, never DN
    assert float(model.charge(forward, 10 * NS, 1.0)) > 0
    assert float(model.charge(forward, -10 * NS, 1.0)) < 0


def test_a_factor_of_two_in_one_current_shows_in_its_own_side_only():
    lopsided = pump(up_a=[60e-6] * 3, dn_a=[30e-6] * 3)
    up_side = float(model.charge(lopsided, 10 * NS, 1.0) - model.charge(lopsided, 0.0, 1.0)) / (10 * NS)
    dn_side = float(model.charge(lopsided, 0.0, 1.0) - model.charge(lopsided, -10 * NS, 1.0)) / (10 * NS)
    assert up_side == pytest.approx(60e-6, rel=1e-9)
    assert dn_side == pytest.approx(30e-6, rel=1e-9)
    assert model.model_gain(lopsided, SKEWS, 1.0) == pytest.approx(45e-6, rel=1e-9)


def test_current_follows_the_output_voltage():
    sloped = pump(up_a=[52e-6, 50e-6, 48e-6])
    assert float(model.up_current(sloped, 0.85)) == pytest.approx(51e-6, rel=1e-9)
    assert float(model.charge(sloped, 10 * NS, 1.35)) == pytest.approx(48e-6 * 11 * NS - ICP * NS, rel=1e-9)


def test_delays_and_injection_move_the_offset_and_leave_the_gain():
    offset = pump(up_delay_s=100e-12, injection_c=[-2e-15, -2e-15])
    assert float(model.charge(offset, 0.0, 1.0)) == pytest.approx(ICP * 100e-12 - 2e-15, rel=1e-9)
    assert model.model_gain(offset, SKEWS, 1.0) == pytest.approx(ICP, rel=1e-9)


@pytest.mark.parametrize("name", ["up_a", "overlap_s", "injection_c", "leak_a", "temp_c", "noise_corner_hz"])
def test_a_missing_parameter_fails(name):
    broken = figures()
    del broken[name]
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.from_figures(broken)


@pytest.mark.parametrize("name, value", [
    ("overlap_s", "1n"),
    ("overlap_s", float("nan")),
    ("overlap_s", True),
    ("overlap_s", -1e-9),
    ("up_a", [ICP, ICP]),
    ("dn_a", [ICP, "x", ICP]),
    ("dn_a", [ICP, ICP, 500e-6]),
    ("out_v", [1.35, 1.0, 0.7]),
    ("temp_c", None),
])
def test_a_garbled_parameter_fails(name, value):
    with pytest.raises(model.ModelError):
        model.Parameters.from_figures(figures(**{name: value}))


def test_garbled_or_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Parameters.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"out_v": [0.7, 1.0')
    with pytest.raises(model.ModelError, match="garbled"):
        model.Parameters.load(garbled)


def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    pump(up_a=[51e-6, 50e-6, 49e-6]).save(path)
    assert model.Parameters.load(path).up_a.tolist() == [51e-6, 50e-6, 49e-6]


def test_gain_error_has_its_sign_and_refuses_a_zero_gain():
    assert model.gain_error_percent(51e-6, 50e-6) == pytest.approx(2.0)
    assert model.gain_error_percent(49e-6, 50e-6) == pytest.approx(-2.0)
    with pytest.raises(model.ModelError):
        model.gain_error_percent(50e-6, 0.0)
    with pytest.raises(model.ModelError):
        model.gain([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(model.ModelError):
        model.gain([0.0, 1e-9], [1e-15])


def test_leakage_holds_its_points_and_grows_with_temperature():
    leaky = pump()
    assert float(model.leakage(leaky, 0.7, 27)) == pytest.approx(1e-12)
    assert float(model.leakage(leaky, 1.35, 27)) == pytest.approx(2e-12)
    hot = float(model.leakage(leaky, 0.7, 125))
    kelvin, measured = 125 + 273.15, 27 + 273.15
    expected = 1e-12 * (kelvin / measured) ** 3 * math.exp(-1.12 / 8.617333e-5 * (1 / kelvin - 1 / measured))
    assert hot == pytest.approx(expected, rel=1e-9)
    assert hot > 1000 * 1e-12


def test_noise_fit_recovers_a_known_spectrum():
    known = pump()
    frequency = np.logspace(3, 7, 17)
    fit = model.fit_noise(frequency, model.noise_density(known, frequency))
    assert fit["fit_error"] < 0.02
    assert fit["noise_white_a2"] == pytest.approx(4e-26, rel=0.05)
    assert fit["noise_filtered_a2"] == pytest.approx(1e-24, rel=0.1)
    assert fit["noise_corner_hz"] == pytest.approx(4e3, rel=0.1)
    with pytest.raises(model.ModelError):
        model.fit_noise(frequency[:3], np.ones(3))
    with pytest.raises(model.ModelError):
        model.fit_noise(frequency, -np.ones(17))


def test_comparison_into_the_filter_matches_the_flat_pump():
    ideal = pump()
    total, low, high = model.comparison_in_filter(ideal, 100 * NS, 1.0)
    assert total == pytest.approx(ICP * 100 * NS, rel=2e-3)
    assert low == pytest.approx(1.0)

    # UP alone for 101 ns into R1, C1 and C2: the ramp on both capacitors and the settling R1 drop
    c1, c2, r1, on = model.LOOP_C1, model.LOOP_C2, model.LOOP_R1, 101 * NS
    tau = r1 * c1 * c2 / (c1 + c2)
    step = ICP * on / (c1 + c2) + ICP * r1 * (c1 / (c1 + c2)) ** 2 * (1 - math.exp(-on / tau))
    assert high - 1.0 == pytest.approx(step, rel=0.03)


def test_inl_of_a_straight_line_is_zero_and_a_bend_shows():
    skews = np.linspace(-200, 200, 21) * NS
    assert model.inl_percent(skews, ICP * skews, ICP * 200 * NS) == pytest.approx(0.0, abs=1e-9)
    bent = ICP * skews + 1e-13 * (skews > 0)
    assert model.inl_percent(skews, bent, ICP * 200 * NS) == pytest.approx(100 * 1e-13 / (ICP * 200 * NS) * 0.476, rel=0.01)


def test_duty_offset_of_an_ideal_pump():
    rising, falling, pair = model.duty_offset(pump(), 0.45, 500 * NS, 1.0)
    assert rising == pytest.approx(0.0, abs=1e-20)
    assert falling == pytest.approx(ICP * 25 * NS, rel=1e-9)
    assert pair == pytest.approx(-12.5 * NS, rel=1e-9)
    assert model.duty_offset(pump(), 0.55, 500 * NS, 1.0)[2] == pytest.approx(12.5 * NS, rel=1e-9)
