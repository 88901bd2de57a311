"""Pump model: comparison charge, standby leakage and output current noise."""

import dataclasses
import json
import math

import numpy as np

from . import ICP

BOLTZMANN_EV = 8.617333e-5
ZERO_CELSIUS = 273.15
EDGES = ("rise", "fall")

LOOP_R1 = 5e3
LOOP_C1 = 500e-12
LOOP_C2 = 50e-12
"""The chip's loop filter, as the benches load the macro."""


class ModelError(ValueError):
    """A parameter that is missing, garbled or out of its range."""


def _number(figures, name, low, high):
    if name not in figures:
        raise ModelError(f"parameter {name} is missing")
    value = figures[name]
    if isinstance(value, bool):
        raise ModelError(f"parameter {name} = {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} = {value!r} is not a number") from None
    if not math.isfinite(number) or not low <= number <= high:
        raise ModelError(f"parameter {name} = {value!r} lies outside {low:g} to {high:g}")
    return number


def _curve(figures, name, low, high, length=None):
    if name not in figures:
        raise ModelError(f"parameter {name} is missing")
    try:
        values = np.asarray(figures[name], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise ModelError(f"parameter {name} needs two or more values")
    if length is not None and values.size != length:
        raise ModelError(f"parameter {name} has {values.size} values, not {length}")
    if not np.all(np.isfinite(values)) or np.any(values < low) or np.any(values > high):
        raise ModelError(f"parameter {name} has a value outside {low:g} to {high:g}")
    return values


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Figures of block simulations at one corner, in SI units; currents are magnitudes.

    Figures of the rising and falling comparisons are kept apart. The sharing figures hold the
    charge beyond the current terms at the sharing skews, UP-leading then DN-leading.
    """

    out_v: np.ndarray
    up_a: np.ndarray
    dn_a: np.ndarray
    overlap_s: float
    up_delay_s: float
    dn_delay_s: float
    injection_v: np.ndarray
    injection_rise_c: np.ndarray
    injection_fall_c: np.ndarray
    sharing_s: np.ndarray
    sharing_up_rise_c: np.ndarray
    sharing_dn_rise_c: np.ndarray
    sharing_up_fall_c: np.ndarray
    sharing_dn_fall_c: np.ndarray
    leak_v: np.ndarray
    leak_warm_a: np.ndarray
    leak_hot_a: np.ndarray
    leak_warm_c: float
    leak_hot_c: float
    temp_c: float
    noise_white_a2: float
    noise_filtered_a2: float
    noise_corner_hz: float
    noise_flicker_a2: float

    @classmethod
    def from_figures(cls, figures):
        """Check and take the parameters from a mapping of names to numbers and lists."""
        if not isinstance(figures, dict):
            raise ModelError("the parameters are not a mapping of names to values")
        out_v = _curve(figures, "out_v", 0, 2.5)
        if np.any(np.diff(out_v) <= 0):
            raise ModelError("parameter out_v does not rise")
        injection_v = _curve(figures, "injection_v", 0, 2.5)
        if np.any(np.diff(injection_v) <= 0):
            raise ModelError("parameter injection_v does not rise")
        leak_v = _curve(figures, "leak_v", 0, 2.5)
        if np.any(np.diff(leak_v) <= 0):
            raise ModelError("parameter leak_v does not rise")
        sharing_s = _curve(figures, "sharing_s", 1e-12, 10e-9)
        if np.any(np.diff(sharing_s) <= 0):
            raise ModelError("parameter sharing_s does not rise")
        sharing = {f"sharing_{side}_{edge}_c": _curve(figures, f"sharing_{side}_{edge}_c", -50e-15, 50e-15, sharing_s.size)
                   for side in ("up", "dn") for edge in EDGES}

        # The law needs two temperatures and a current that rises between them
        leak_warm_c = _number(figures, "leak_warm_c", -60, 175)
        leak_hot_c = _number(figures, "leak_hot_c", -60, 175)
        if leak_hot_c <= leak_warm_c:
            raise ModelError("parameter leak_hot_c is not above leak_warm_c")
        leak_warm_a = _curve(figures, "leak_warm_a", 1e-18, 1e-6, leak_v.size)
        leak_hot_a = _curve(figures, "leak_hot_a", 1e-18, 1e-6, leak_v.size)
        if np.any(leak_hot_a <= leak_warm_a):
            raise ModelError("parameter leak_hot_a is not above leak_warm_a at every level")
        return cls(
            out_v=out_v,
            up_a=_curve(figures, "up_a", 0.5 * ICP, 1.5 * ICP, out_v.size),
            dn_a=_curve(figures, "dn_a", 0.5 * ICP, 1.5 * ICP, out_v.size),
            overlap_s=_number(figures, "overlap_s", 0, 20e-9),
            up_delay_s=_number(figures, "up_delay_s", 0, 20e-9),
            dn_delay_s=_number(figures, "dn_delay_s", 0, 20e-9),
            injection_v=injection_v,
            injection_rise_c=_curve(figures, "injection_rise_c", -1e-12, 1e-12, injection_v.size),
            injection_fall_c=_curve(figures, "injection_fall_c", -1e-12, 1e-12, injection_v.size),
            sharing_s=sharing_s,
            **sharing,
            leak_v=leak_v,
            leak_warm_a=leak_warm_a,
            leak_hot_a=leak_hot_a,
            leak_warm_c=leak_warm_c,
            leak_hot_c=leak_hot_c,
            temp_c=_number(figures, "temp_c", -60, 175),
            noise_white_a2=_number(figures, "noise_white_a2", 0, 1e-18),
            noise_filtered_a2=_number(figures, "noise_filtered_a2", 0, 1e-18),
            noise_corner_hz=_number(figures, "noise_corner_hz", 1, 1e9),
            noise_flicker_a2=_number(figures, "noise_flicker_a2", 0, 1e-12),
        )

    @classmethod
    def load(cls, path):
        try:
            with open(path) as stream:
                figures = json.load(stream)
        except OSError as error:
            raise ModelError(f"can't read the parameters: {error}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"the parameters in {path} are garbled: {error}") from None
        return cls.from_figures(figures)

    def figures(self):
        """The parameters as plain numbers and lists, for JSON."""
        return {field.name: (value.tolist() if isinstance(value, np.ndarray) else value)
                for field in dataclasses.fields(self) for value in [getattr(self, field.name)]}

    def save(self, path):
        with open(path, "w") as stream:
            json.dump(self.figures(), stream, indent=1)


def up_current(model, out_v):
    """I_UP(V), interpolated between the sweep's points."""
    return np.interp(out_v, model.out_v, model.up_a)


def dn_current(model, out_v):
    """I_DN(V), as a magnitude."""
    return np.interp(out_v, model.out_v, model.dn_a)


def _edge(edge):
    if edge not in EDGES:
        raise ModelError(f"a comparison is 'rise' or 'fall', not {edge!r}")
    return edge


def injected_charge(model, out_v, edge="rise"):
    """Q_inj(V): the charge of a zero-skew comparison that the current pulses don't explain."""
    return np.interp(out_v, model.injection_v, getattr(model, f"injection_{_edge(edge)}_c"))


def shared_charge(model, skew_s, edge="rise"):
    """Q_sh(s): the charge that the switch edges add once UP and DN no longer switch together.

    At zero skew the UP and DN steering pairs switch at once, their edges exchange charge with each
    other through the idle branch, and none of it reaches OUT. Once the skew exceeds the edges'
    width each edge settles on its own and leaves part of its charge in OUT, so Q_sh grows from zero
    and then holds:

        Q_sh(s) = q_k at s = s_k, linear between (0, 0) and the s_k, held at the last q_k beyond

    where q_k is the charge of a forced-output comparison at skew s_k, less its current terms and
    its zero-skew charge, on each side and for each comparison.
    """
    skew = np.asarray(skew_s, dtype=float)
    edge = _edge(edge)
    knots = np.concatenate(([0.0], model.sharing_s))
    up_side = np.interp(skew, knots, np.concatenate(([0.0], getattr(model, f"sharing_up_{edge}_c"))))
    dn_side = np.interp(-skew, knots, np.concatenate(([0.0], getattr(model, f"sharing_dn_{edge}_c"))))
    return np.where(skew >= 0, up_side, dn_side)


def current_charge(model, skew_s, out_v):
    """The charge of the UP and DN current pulses alone, with OUT held."""
    skew_s = np.asarray(skew_s, dtype=float)
    up_time = np.maximum(skew_s, 0) + model.overlap_s + model.up_delay_s
    dn_time = np.maximum(-skew_s, 0) + model.overlap_s + model.dn_delay_s
    return up_current(model, out_v) * up_time - dn_current(model, out_v) * dn_time


def charge(model, skew_s, out_v, edge="rise"):
    """Q(s, V) of one comparison; skew is positive where REF leads, charge positive into OUT."""
    return current_charge(model, skew_s, out_v) + shared_charge(model, skew_s, edge) + injected_charge(model, out_v, edge)


def point_gains(skews_s, charges_c, zero_charge_c):
    """(Q(s) - Q(0)) / s at each skew."""
    skews = np.asarray(skews_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if skews.shape != charges.shape or skews.size < 1 or np.any(skews == 0):
        raise ModelError("each point needs a skew other than zero and its charge")
    if not (np.all(np.isfinite(charges)) and math.isfinite(zero_charge_c)):
        raise ModelError("a charge is not a number")
    return (charges - zero_charge_c) / skews


def gain(skews_s, charges_c):
    """Phase-to-charge gain, the least-squares slope of charge against skew."""
    skews = np.asarray(skews_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if skews.shape != charges.shape or skews.size < 2 or np.ptp(skews) == 0:
        raise ModelError("a gain needs two or more distinct skews, each with its charge")
    if not np.all(np.isfinite(charges)):
        raise ModelError("a charge is not a number")
    slope, _ = np.polyfit(skews, charges, 1)
    return float(slope)


def model_gain(model, skews_s, out_v, edge="rise"):
    return gain(skews_s, charge(model, skews_s, out_v, edge))


def gain_error_percent(model_slope, transistor_slope):
    """Model gain against the transistors' gain, signed."""
    model_slope = np.asarray(model_slope, dtype=float)
    transistor_slope = np.asarray(transistor_slope, dtype=float)
    if np.any(transistor_slope == 0) or not (np.all(np.isfinite(transistor_slope)) and np.all(np.isfinite(model_slope))):
        raise ModelError("the transistors' gain is zero or not a number")
    error = 100 * (model_slope / transistor_slope - 1)
    return float(error) if error.ndim == 0 else error


def worst_point(errors_pct):
    """Index of the point with the largest error, either sign."""
    errors = np.asarray(errors_pct, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("the point errors are missing or not numbers")
    return int(np.argmax(np.abs(errors)))


def lock_offset(model, out_v, reach_s=2e-9):
    """Skew at which the rising and falling charges of a period cancel, as a locked loop settles.

    The pair charge rises with skew, so a bisection within +-reach finds its zero.
    """
    def pair(skew):
        return float(charge(model, skew, out_v, "rise") + charge(model, skew, out_v, "fall"))

    low, high = -reach_s, reach_s
    if not pair(low) < 0 < pair(high):
        raise ModelError(f"the pair charge does not cross zero within +-{reach_s * 1e9:g} ns")
    for _ in range(80):
        middle = (low + high) / 2
        if pair(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def local_gain(model, out_v, centre_s=0.0, reach_s=50e-12):
    """Phase-to-charge gain over Icp, the mean slope of the rising and falling charges from
    centre - reach to centre + reach.

    At the lock offset with a reach of 1 ps it is the slope that a locked loop sees, and the one
    that lock_offset divides by. Q_sh is linear between its points, so that slope is exact.
    """
    slopes = [(float(charge(model, centre_s + reach_s, out_v, edge)) - float(charge(model, centre_s - reach_s, out_v, edge)))
              / (2 * reach_s) for edge in EDGES]
    return sum(slopes) / len(slopes) / ICP


def leakage(model, out_v, temp_c):
    """I_leak(V, T), the standby current's magnitude, from points at two temperatures.

    Each level follows an Arrhenius law through its two points,

        I_leak(V, T) = I_hot(V) exp(-(E_a(V) / k) (1/T - 1/T_hot)),
        E_a(V) = k ln(I_hot / I_warm) / (1/T_warm - 1/T_hot),

    so it stays positive and rises with temperature. E_a comes out near silicon's band gap (1.0 to
    1.24 eV), as for junction diffusion current.

    The law holds from T_warm to T_hot (85 to 125 C as the model bench takes its points), the
    range that leakage_range gives. Below it the law extrapolates the diffusion current alone
    (about 1e-20 A at -40 C), and no bench can check it there. The leak deck at ss_cold (extracted
    cp) gave 0.7 fA with the clocks stopped, which is gmin's floor at 1e-15 S, and with the clocks
    running averages of -0.8 to +0.1 pA that moved with reltol and the window.
    """
    kelvin = np.asarray(temp_c, dtype=float) + ZERO_CELSIUS
    warm = model.leak_warm_c + ZERO_CELSIUS
    hot = model.leak_hot_c + ZERO_CELSIUS
    activation = np.log(model.leak_hot_a / model.leak_warm_a) / (1 / warm - 1 / hot)
    current_hot = np.interp(out_v, model.leak_v, np.log(model.leak_hot_a))
    slope = np.interp(out_v, model.leak_v, activation)
    return np.exp(current_hot - slope * (1 / kelvin - 1 / hot))


def leakage_range(model):
    """Lowest and highest temperature, in C, at which leakage holds."""
    return model.leak_warm_c, model.leak_hot_c


def activation_ev(model):
    """E_a at each leakage level, in eV."""
    warm = model.leak_warm_c + ZERO_CELSIUS
    hot = model.leak_hot_c + ZERO_CELSIUS
    return BOLTZMANN_EV * np.log(model.leak_hot_a / model.leak_warm_a) / (1 / warm - 1 / hot)


def noise_density(model, frequency_hz):
    """S_i(f) at OUT with both sources on, in A^2/Hz.

    The sources and cascodes give a white floor, the references and filter resistors reach
    OUT through the gate filters' single pole, and flicker noise falls as 1/f.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    gate_filter = 1 / (1 + (frequency / model.noise_corner_hz) ** 2)
    return model.noise_white_a2 + model.noise_filtered_a2 * gate_filter + model.noise_flicker_a2 / frequency


def fit_noise(frequency_hz, density_a2):
    """White, filtered and flicker terms and the filter corner that fit a .noise spectrum."""
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density_a2, dtype=float)
    if frequency.shape != density.shape or frequency.size < 6:
        raise ModelError("a noise fit needs six or more frequencies, each with its density")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(frequency <= 0):
        raise ModelError("a noise density or frequency is not a positive number")

    # Search the corner on a grid and solve the three terms by least squares in relative error
    best = None
    for corner in np.logspace(np.log10(frequency.min()) - 1, np.log10(frequency.max()) + 1, 241):
        basis = np.column_stack([np.ones_like(frequency), 1 / (1 + (frequency / corner) ** 2), 1 / frequency])
        weighted = basis / density[:, None]
        terms, *_ = np.linalg.lstsq(weighted, np.ones_like(density), rcond=None)
        terms = np.maximum(terms, 0)
        error = float(np.max(np.abs(basis @ terms / density - 1)))
        if best is None or error < best[0]:
            best = (error, corner, terms)
    error, corner, (white, filtered, flicker) = best
    return {"noise_white_a2": float(white), "noise_filtered_a2": float(filtered),
            "noise_corner_hz": float(corner), "noise_flicker_a2": float(flicker), "fit_error": error}


def comparison_in_filter(model, skew_s, start_v, step_s=0.1e-9, settle_s=20e-9, edge="rise"):
    """Charge of one comparison into the loop filter, with OUT moving as the pump drives it.

    Returns the charge and the highest and lowest OUT. Both capacitors start at start_v.
    """
    skew = float(skew_s)
    up_on = max(skew, 0) + model.overlap_s + model.up_delay_s
    dn_on = max(-skew, 0) + model.overlap_s + model.dn_delay_s
    stop = max(up_on, dn_on) + settle_s
    out, mid = start_v, start_v
    total, low, high = 0.0, start_v, start_v

    # Step the pump current and the filter's two nodes
    for step in range(int(math.ceil(stop / step_s))):
        time = step * step_s
        current = 0.0
        if time < up_on:
            current += float(up_current(model, out))
        if time < dn_on:
            current -= float(dn_current(model, out))
        through_r1 = (out - mid) / LOOP_R1
        out += (current - through_r1) * step_s / LOOP_C2
        mid += through_r1 * step_s / LOOP_C1
        total += current * step_s
        low, high = min(low, out), max(high, out)
    return total + float(shared_charge(model, skew, edge) + injected_charge(model, start_v, edge)), low, high


def inl_percent(skews_s, charges_c, full_scale_c):
    """Largest distance of the charges from their least-squares line, over full scale."""
    skews = np.asarray(skews_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    slope, offset = np.polyfit(skews, charges, 1)
    return float(100 * np.max(np.abs(charges - (slope * skews + offset))) / full_scale_c)


def duty_offset(model, duty, period_s, out_v):
    """Charges of the rising and falling comparisons with REF at this duty and FB at 50%.

    REF falls (0.5 - duty) x period ahead of FB, so its falling comparison has that skew.
    The pair figure is the skew, -(Q_rise + Q_fall) / (2 Icp), that a locked loop settles at.
    """
    rising = float(charge(model, 0.0, out_v, "rise"))
    falling = float(charge(model, (0.5 - duty) * period_s, out_v, "fall"))
    return rising, falling, -(rising + falling) / (2 * ICP)


def duty_pulses(duty, period_s, current_a=ICP):
    """Pump current pulses of one locked period, both edges compared, REF at this duty and FB at 50%.

    The loop settles where the rising and falling charges cancel, each comparison shifted by
    w = abs(D - 0.5) T/2. With D under 0.5, FB rises w ahead of REF, so DN runs from 0 to w, and REF
    falls w ahead of FB, so UP runs from T/2 - w to T/2. Above 0.5 the signs swap and the second
    pulse follows T/2 + w after the first, which is the same train shifted by half a period.
    Returns (start, stop, current) of each pulse, times within the period starting at the first.
    """
    try:
        duty = float(duty)
        period = float(period_s)
    except (TypeError, ValueError):
        raise ModelError(f"a duty of {duty!r} or a period of {period_s!r} is not a number") from None
    if not (math.isfinite(duty) and 0 < duty < 1):
        raise ModelError(f"a duty of {duty!r} is not between 0 and 1")
    if not (math.isfinite(period) and period > 0):
        raise ModelError(f"a period of {period!r} s is not a positive number")
    width = abs(duty - 0.5) * period / 2
    sign = 1 if duty > 0.5 else -1
    second = period / 2 - width if duty < 0.5 else period / 2 + width
    return [(0.0, width, sign * current_a), (second, second + width, -sign * current_a)]


def periodic_response(pulses, period_s, r1=LOOP_R1, c1=LOOP_C1, c2=LOOP_C2):
    """Highest and lowest OUT over a period in the loop filter's periodic steady state.

    The filter is C2 from OUT to ground beside R1 in series with C1. Its state splits into the total
    charge q = C2 V_OUT + C1 V_C1, which integrates the pump current, and the voltage across R1,
    u = V_OUT - V_C1, which obeys du/dt = i/C2 - u/tau with tau = R1 C1 C2 / (C1 + C2). Then

        V_OUT = (q + C1 u) / (C1 + C2)

    With no net charge in a period, q repeats. Over each span of constant current u moves exactly
    along its exponential, so u(T) = a u(0) + b and the steady state is u(0) = b / (1 - a). Within a
    span V_OUT is monotonic or has one turning point, which is solved for. OUT is given against the
    mean of q, so only the difference of the two results has a meaning.
    """
    period = float(period_s)
    if not all(value > 0 and math.isfinite(value) for value in (period, r1, c1, c2)):
        raise ModelError("the period and the filter's parts must be positive numbers")
    edges = sorted({0.0, period, *(time for start, stop, _ in pulses for time in (start, stop))})
    if edges[0] < 0 or edges[-1] > period:
        raise ModelError("a pulse lies outside the period")
    net = sum((stop - start) * current for start, stop, current in pulses)
    if abs(net) > 1e-9 * period * max(abs(current) for _, _, current in pulses):
        raise ModelError(f"the pulses leave {net:.3e} C a period, so no steady state exists")
    spans = []
    for begin, end in zip(edges, edges[1:]):
        current = sum(amount for start, stop, amount in pulses if start <= begin and end <= stop)
        spans.append((end - begin, current))

    # Solve u at the start of the period, then walk the spans
    tau = r1 * c1 * c2 / (c1 + c2)
    decay, forced = 1.0, 0.0
    for length, current in spans:
        factor = math.exp(-length / tau)
        target = current * tau / c2
        decay, forced = decay * factor, target + (forced - target) * factor
    across = forced / (1 - decay)
    charge_now = 0.0
    levels = []
    for length, current in spans:
        target = current * tau / c2

        def out(time):
            return (charge_now + current * time + c1 * (target + (across - target) * math.exp(-time / tau))) / (c1 + c2)

        levels.append(out(0.0))
        # A turning point lies where the current through R1 equals the pump current
        if current != 0 and across != target:
            ratio = current * tau / (c1 * (across - target))
            if ratio > 0:
                turning = -tau * math.log(ratio)
                if 0 < turning < length:
                    levels.append(out(turning))
        charge_now += current * length
        across = target + (across - target) * math.exp(-length / tau)
    return max(levels), min(levels)


def duty_ripple(duty, frequency_hz, current_a=ICP, r1=LOOP_R1, c1=LOOP_C1, c2=LOOP_C2):
    """OUT's peak-to-peak ripple at lock with both edges compared, REF at this duty, in the loop filter."""
    try:
        frequency = float(frequency_hz)
    except (TypeError, ValueError):
        raise ModelError(f"a frequency of {frequency_hz!r} is not a number") from None
    if not (math.isfinite(frequency) and frequency > 0):
        raise ModelError(f"a frequency of {frequency!r} Hz is not a positive number")
    period = 1 / frequency
    pulses = duty_pulses(duty, period, current_a)
    if pulses[0][1] == 0:
        return 0.0
    high, low = periodic_response(pulses, period, r1, c1, c2)
    return high - low
