"""Known answers of the pump model."""

import math

import numpy as np
import pytest

from sissyncpump import ICP
from sissyncpump import model

NS = 1e-9


def figures(**changes):
    """An ideal pump: 50 uA each way over the range, a 1 ns overlap, no delays, injection or sharing."""
    base = {
        "out_v": [0.7, 1.0, 1.35],
        "up_a": [ICP] * 3,
        "dn_a": [ICP] * 3,
        "overlap_s": 1 * NS,
        "up_delay_s": 0.0,
        "dn_delay_s": 0.0,
        "injection_v": [0.7, 1.35],
        "injection_rise_c": [0.0, 0.0],
        "injection_fall_c": [0.0, 0.0],
        "sharing_s": [25e-12, 100e-12],
        "sharing_up_rise_c": [0.0, 0.0],
        "sharing_dn_rise_c": [0.0, 0.0],
        "sharing_up_fall_c": [0.0, 0.0],
        "sharing_dn_fall_c": [0.0, 0.0],
        "leak_v": [0.7, 1.35],
        "leak_warm_a": [0.5e-12, 0.6e-12],
        "leak_hot_a": [18e-12, 20e-12],
        "leak_warm_c": 85,
        "leak_hot_c": 125,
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
    offset = pump(up_delay_s=100e-12, injection_rise_c=[-2e-15, -2e-15])
    assert float(model.charge(offset, 0.0, 1.0)) == pytest.approx(ICP * 100e-12 - 2e-15, rel=1e-9)
    assert model.model_gain(offset, SKEWS, 1.0) == pytest.approx(ICP, rel=1e-9)


@pytest.mark.parametrize("name", ["up_a", "overlap_s", "injection_rise_c", "injection_fall_c", "sharing_s",
                                  "sharing_dn_fall_c", "leak_hot_a", "leak_warm_c", "temp_c", "noise_corner_hz"])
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
    ("sharing_s", [100e-12, 25e-12]),
    ("sharing_up_rise_c", [1e-15]),
    ("sharing_dn_rise_c", [1e-15, "x"]),
    ("leak_hot_a", [18e-12, -20e-12]),
    ("leak_warm_a", [0.0, 0.6e-12]),
    ("leak_hot_a", [0.4e-12, 20e-12]),
    ("leak_hot_c", 85),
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
    assert model.gain_error_percent([51e-6, 49e-6], [50e-6, 50e-6]).tolist() == pytest.approx([2.0, -2.0])
    with pytest.raises(model.ModelError):
        model.gain_error_percent([50e-6, 50e-6], [50e-6, 0.0])
    with pytest.raises(model.ModelError):
        model.gain_error_percent(50e-6, 0.0)
    with pytest.raises(model.ModelError):
        model.gain([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(model.ModelError):
        model.gain([0.0, 1e-9], [1e-15])


def test_leakage_holds_its_points_and_follows_its_activation_energy():
    leaky = pump()
    assert float(model.leakage(leaky, 0.7, 125)) == pytest.approx(18e-12, rel=1e-9)
    assert float(model.leakage(leaky, 0.7, 85)) == pytest.approx(0.5e-12, rel=1e-9)
    assert float(model.leakage(leaky, 1.35, 125)) == pytest.approx(20e-12, rel=1e-9)

    # 36 times over 85 to 125 C is 1.105 eV
    warm, hot = 85 + 273.15, 125 + 273.15
    activation = 8.617333e-5 * math.log(36) / (1 / warm - 1 / hot)
    assert model.activation_ev(leaky)[0] == pytest.approx(activation, rel=1e-9)
    assert 1.0 < activation < 1.2
    room = 18e-12 * math.exp(-activation / 8.617333e-5 * (1 / (27 + 273.15) - 1 / hot))
    assert float(model.leakage(leaky, 0.7, 27)) == pytest.approx(room, rel=1e-9)


@pytest.mark.parametrize("temp", [27, -40, 125])
def test_leakage_is_positive_and_rises_with_temperature(temp):
    leaky = pump()
    levels = np.linspace(0.7, 1.35, 5)
    here = model.leakage(leaky, levels, temp)
    print(f"leakage at {temp} C: {here * 1e12} pA")
    assert np.all(here > 0)
    assert np.all(model.leakage(leaky, levels, temp + 1) > here)
    assert np.all(here <= 20e-12 * (1 + 1e-9))


def test_leakage_over_the_range_ends():
    leaky = pump()
    cold = float(model.leakage(leaky, 1.0, -40))
    hot = float(model.leakage(leaky, 1.0, 125))
    assert 0 < cold < 1e-6 * hot
    assert math.log(hot) == pytest.approx(np.interp(1.0, [0.7, 1.35], [math.log(18e-12), math.log(20e-12)]), rel=1e-12)


@pytest.mark.parametrize("temp", [27, -40, 125])
def test_leakage_of_the_ff_hot_points_at_each_corner_temperature(temp):
    # standby points of the model bench at ff_hot, and the leak bench's 0.0185 nA there
    hot_corner = pump(out_v=[0.7, 1.1, 1.53], leak_v=[0.70, 0.99, 1.53],
                      leak_warm_a=[0.3116e-12, 0.4671e-12, 0.6869e-12], leak_hot_a=[17.66e-12, 17.77e-12, 18.23e-12])
    worst = float(np.max(model.leakage(hot_corner, np.array([0.70, 0.99, 1.53]), temp)))
    print(f"ff_hot law at {temp} C: {worst * 1e9:.3e} nA")
    assert worst > 0
    if temp == 125:
        assert 0.5 < worst / 0.0185e-9 < 2
    else:
        assert worst < 0.01 * 0.0185e-9


CORNER_TEMPS = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}


def test_leakage_range_is_its_two_points():
    assert model.leakage_range(pump()) == (85, 125)
    assert model.leakage_range(pump(leak_warm_c=60, leak_hot_c=150)) == (60, 150)


@pytest.mark.parametrize("temp", [85.0, 125.0])
def test_leakage_at_the_range_ends_is_its_points(temp):
    leaky = pump()
    points = leaky.leak_warm_a if temp == 85 else leaky.leak_hot_a
    got = model.leakage(leaky, np.array([0.7, 1.35]), temp)
    print(f"law at the range end {temp:.0f} C: {got * 1e12} pA")
    assert got == pytest.approx(points, rel=1e-9)


@pytest.mark.parametrize("corner", sorted(CORNER_TEMPS))
def test_leakage_at_each_corner_temperature(corner):
    temp = CORNER_TEMPS[corner]
    leaky = pump()
    low, high = model.leakage_range(leaky)

    # Arrhenius from the 85 and 125 C points at 0.7 V, worked out here
    energy = math.log(18e-12 / 0.5e-12) / (1 / (85 + 273.15) - 1 / (125 + 273.15))
    expected = 18e-12 * math.exp(-energy * (1 / (temp + 273.15) - 1 / (125 + 273.15)))
    got = float(model.leakage(leaky, 0.7, temp))
    inside = low <= temp <= high
    print(f"{corner} at {temp:.0f} C: {got:.3e} A, {'inside' if inside else 'outside'} the law's range")
    assert got == pytest.approx(expected, rel=1e-9)
    assert got > 0
    assert inside == (corner == "ff_hot")
    if not inside:
        assert got < 0.5e-12


def sharing(up, dn, edge="rise"):
    """A pump whose switch edges share charge on one comparison: up and dn in fC at 25 and 100 ps."""
    return pump(**{f"sharing_up_{edge}_c": [q * 1e-15 for q in up], f"sharing_dn_{edge}_c": [q * 1e-15 for q in dn]})


def test_shared_charge_follows_its_points_and_holds_beyond():
    shared = sharing([0.2, 1.0], [-0.15, -0.6])
    expected = {10e-12: 0.08, 25e-12: 0.2, 50e-12: 0.2 + 0.8 / 3, 100e-12: 1.0, 1 * NS: 1.0, 200 * NS: 1.0,
                -10e-12: -0.06, -50e-12: -0.15 - 0.45 / 3, -1 * NS: -0.6, 0.0: 0.0}
    for skew, fc in expected.items():
        print(f"shared charge at {skew * 1e12:+.0f} ps: {float(model.shared_charge(shared, skew)) * 1e15:+.4f} fC")
        assert float(model.shared_charge(shared, skew)) == pytest.approx(fc * 1e-15, rel=1e-9, abs=1e-24)
        assert float(model.shared_charge(shared, skew, "fall")) == 0.0


def test_sharing_raises_the_gain_near_zero_skew_only():
    shared = sharing([0.2, 1.0], [-0.15, -0.6])
    gains = model.point_gains([10e-12, -10e-12, 20 * NS], model.charge(shared, [10e-12, -10e-12, 20 * NS], 1.0),
                              float(model.charge(shared, 0.0, 1.0)))
    assert gains[0] == pytest.approx(ICP + 0.08e-15 / 10e-12, rel=1e-9)
    assert gains[0] / ICP == pytest.approx(1.16, rel=1e-9)
    assert gains[1] / ICP == pytest.approx(1.12, rel=1e-9)
    assert gains[2] == pytest.approx(ICP + 1e-15 / (20 * NS), rel=1e-9)


def test_sharing_sides_swapped_mirror_the_charge():
    forward = pump(up_a=[52e-6] * 3, sharing_up_fall_c=[0.3e-15, 1.2e-15], sharing_dn_fall_c=[-0.1e-15, -0.4e-15])
    swapped = pump(dn_a=[52e-6] * 3, sharing_up_fall_c=[0.1e-15, 0.4e-15], sharing_dn_fall_c=[-0.3e-15, -1.2e-15])
    for skew in [-1 * NS, -60e-12, -5e-12, 0.0, 5e-12, 60e-12, 1 * NS]:
        assert float(model.charge(swapped, skew, 1.0, "fall")) == pytest.approx(
            -float(model.charge(forward, -skew, 1.0, "fall")), rel=1e-12, abs=1e-24)


def test_an_unknown_comparison_fails():
    with pytest.raises(model.ModelError):
        model.charge(pump(), 0.0, 1.0, "both")


def test_point_gains_have_their_known_answer_and_refuse_a_zero_skew():
    gains = model.point_gains([1 * NS, -2 * NS], [51e-15, -99e-15], 1e-15)
    assert gains.tolist() == pytest.approx([50e-6, 50e-6], rel=1e-12)
    with pytest.raises(model.ModelError):
        model.point_gains([0.0, 1 * NS], [0.0, 50e-15], 0.0)
    with pytest.raises(model.ModelError):
        model.point_gains([1 * NS], [float("nan")], 0.0)


@pytest.mark.parametrize("errors, index", [([1.0, -3.0, 2.0], 1), ([-3.0, 1.0, 2.0], 0), ([1.0, 2.0, -3.0], 2),
                                           ([2.5, -2.4], 0), ([-2.4, 2.5], 1)])
def test_worst_point_takes_the_largest_of_either_sign(errors, index):
    assert model.worst_point(errors) == index


@pytest.mark.parametrize("errors", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_worst_point_refuses_missing_or_garbled_errors(errors):
    with pytest.raises(model.ModelError):
        model.worst_point(errors)


def test_lock_offset_of_a_known_pair():
    # +1.5 fC a pair at zero skew against 2 Icp of pair gain
    late = pump(injection_rise_c=[1e-15, 1e-15], injection_fall_c=[0.5e-15, 0.5e-15])
    assert model.lock_offset(late, 1.0) == pytest.approx(-15e-12, rel=1e-6)
    early = pump(injection_rise_c=[-1e-15, -1e-15], injection_fall_c=[-0.5e-15, -0.5e-15])
    assert model.lock_offset(early, 1.0) == pytest.approx(15e-12, rel=1e-6)

    # sharing of 0.25 fC at 25 ps on both comparisons adds 0.2 Icp near zero
    shared = pump(injection_rise_c=[1e-15, 1e-15], injection_fall_c=[0.5e-15, 0.5e-15],
                  sharing_dn_rise_c=[-0.25e-15, -1e-15], sharing_dn_fall_c=[-0.25e-15, -1e-15])
    print("lock offset with sharing:", model.lock_offset(shared, 1.0))
    assert model.lock_offset(shared, 1.0) == pytest.approx(-12.5e-12, rel=1e-6)


def test_lock_offset_out_of_reach_fails():
    with pytest.raises(model.ModelError):
        model.lock_offset(pump(injection_rise_c=[0.3e-12, 0.3e-12]), 1.0)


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


def filter_transient(duty, frequency_hz, periods=12, step_s=0.25 * NS):
    """OUT over the last period of a trapezoidal transient of the loop filter, pumped from rest.

    The pulses are laid out here from the duty alone: DN for w from FB's rise, UP for w up to FB's
    fall, w = abs(duty - 0.5) T / 2, REF under 50% duty.
    """
    period = 1 / frequency_hz
    width = abs(duty - 0.5) * period / 2
    steps_per_period = int(round(period / step_s))
    assert abs(width / step_s - round(width / step_s)) < 1e-6, "pulse edges must fall on the time grid"
    conductance = 1 / model.LOOP_R1
    capacitance = np.diag([model.LOOP_C2, model.LOOP_C1])
    coupling = np.array([[-conductance, conductance], [conductance, -conductance]])
    implicit = capacitance / step_s - coupling / 2
    explicit = capacitance / step_s + coupling / 2
    state = np.zeros(2)
    last = []
    for index in range(periods * steps_per_period):
        middle = ((index + 0.5) * step_s) % period
        current = -ICP if middle < width else ICP if period / 2 - width < middle < period / 2 else 0.0
        state = np.linalg.solve(implicit, explicit @ state + np.array([current, 0.0]))
        if index >= (periods - 1) * steps_per_period:
            last.append(state[0])
    return np.array(last)


@pytest.mark.parametrize("frequency, review_mv", [(1e6, 41.0), (2e6, 17.7), (4e6, 7.7)])
def test_duty_ripple_matches_a_transient_of_the_filter(frequency, review_mv):
    out = filter_transient(0.45, frequency)
    transient = float(np.ptp(out))
    ripple = model.duty_ripple(0.45, frequency)
    step = ICP * 0.05 / frequency / (2 * model.LOOP_C2)
    print(f"45% duty at {frequency / 1e6:.0f} MHz: model {ripple * 1e3:.3f} mV, transient {transient * 1e3:.3f} mV, "
          f"one comparison's step {step * 1e3:.2f} mV")
    assert ripple == pytest.approx(transient, rel=0.005)
    assert ripple * 1e3 == pytest.approx(review_mv, abs=0.05)
    assert ripple > step


def test_duty_ripple_is_the_same_either_side_of_half():
    for frequency in (1e6, 4e6):
        assert model.duty_ripple(0.55, frequency) == pytest.approx(model.duty_ripple(0.45, frequency), rel=1e-9)
        assert model.duty_ripple(0.5, frequency) == 0.0
    assert model.duty_ripple(0.40, 2e6) > model.duty_ripple(0.45, 2e6)


@pytest.mark.parametrize("duty, frequency", [(1.2, 2e6), (0.0, 2e6), (math.nan, 2e6), ("half", 2e6),
                                             (0.45, 0.0), (0.45, -2e6), (0.45, math.inf), (0.45, None)])
def test_duty_ripple_refuses_garbled_input(duty, frequency):
    with pytest.raises(model.ModelError):
        model.duty_ripple(duty, frequency)


def test_periodic_response_refuses_a_net_charge():
    with pytest.raises(model.ModelError, match="steady state"):
        model.periodic_response([(0.0, 25 * NS, -ICP), (225 * NS, 260 * NS, ICP)], 500 * NS)
    with pytest.raises(model.ModelError, match="outside"):
        model.periodic_response([(0.0, 25 * NS, -ICP), (490 * NS, 515 * NS, ICP)], 500 * NS)


def test_local_gain_adds_the_shared_charge_slope():
    assert model.local_gain(pump(), 1.0) == pytest.approx(1.0, rel=1e-9)

    # 0.2 fC over 25 ps on the UP side of the rising comparison, -0.15 fC on the DN side
    shared = sharing([0.2, 1.0], [-0.15, -0.6])
    up_side = 1 + 0.5 * 0.2e-15 / 25e-12 / ICP
    dn_side = 1 + 0.5 * 0.15e-15 / 25e-12 / ICP
    print(f"gain at +10 ps {model.local_gain(shared, 1.0, 10e-12, 1e-12):.4f} Icp, at -10 ps "
          f"{model.local_gain(shared, 1.0, -10e-12, 1e-12):.4f} Icp")
    assert model.local_gain(shared, 1.0, 10e-12, 1e-12) == pytest.approx(up_side, rel=1e-9)
    assert model.local_gain(shared, 1.0, -10e-12, 1e-12) == pytest.approx(dn_side, rel=1e-9)
    assert model.local_gain(shared, 1.0, 0.0, 20e-12) == pytest.approx((up_side + dn_side) / 2, rel=1e-9)
