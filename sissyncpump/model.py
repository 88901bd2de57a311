"""Pump model: comparison charge, standby leakage and output current noise."""

import dataclasses
import json
import math

import numpy as np

from . import ICP

BOLTZMANN_EV = 8.617333e-5
SILICON_GAP_EV = 1.12
ZERO_CELSIUS = 273.15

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
    """Figures of block simulations at one corner, in SI units; currents are magnitudes."""

    out_v: np.ndarray
    up_a: np.ndarray
    dn_a: np.ndarray
    overlap_s: float
    up_delay_s: float
    dn_delay_s: float
    injection_v: np.ndarray
    injection_c: np.ndarray
    leak_v: np.ndarray
    leak_a: np.ndarray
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
        return cls(
            out_v=out_v,
            up_a=_curve(figures, "up_a", 0.5 * ICP, 1.5 * ICP, out_v.size),
            dn_a=_curve(figures, "dn_a", 0.5 * ICP, 1.5 * ICP, out_v.size),
            overlap_s=_number(figures, "overlap_s", 0, 20e-9),
            up_delay_s=_number(figures, "up_delay_s", 0, 20e-9),
            dn_delay_s=_number(figures, "dn_delay_s", 0, 20e-9),
            injection_v=injection_v,
            injection_c=_curve(figures, "injection_c", -1e-12, 1e-12, injection_v.size),
            leak_v=leak_v,
            leak_a=_curve(figures, "leak_a", -1e-6, 1e-6, leak_v.size),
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


def injected_charge(model, out_v):
    """Q_inj(V): the charge of a zero-skew comparison that the current pulses don't explain."""
    return np.interp(out_v, model.injection_v, model.injection_c)


def charge(model, skew_s, out_v):
    """Q(s, V) of one comparison; skew is positive where REF leads, charge positive into OUT."""
    skew_s = np.asarray(skew_s, dtype=float)
    up_time = np.maximum(skew_s, 0) + model.overlap_s + model.up_delay_s
    dn_time = np.maximum(-skew_s, 0) + model.overlap_s + model.dn_delay_s
    return up_current(model, out_v) * up_time - dn_current(model, out_v) * dn_time + injected_charge(model, out_v)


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


def model_gain(model, skews_s, out_v):
    return gain(skews_s, charge(model, skews_s, out_v))


def gain_error_percent(model_slope, transistor_slope):
    """Model gain against the transistors' gain, signed."""
    if transistor_slope == 0 or not math.isfinite(transistor_slope) or not math.isfinite(model_slope):
        raise ModelError("the transistors' gain is zero or not a number")
    return 100 * (model_slope / transistor_slope - 1)


def leakage(model, out_v, temp_c):
    """I_leak(V, T), from the corner's points scaled as junction diffusion current (as n_i squared).

    The points are taken at the corner's own temperature, so the scaling only moves
    the figure to another temperature.
    """
    kelvin = np.asarray(temp_c, dtype=float) + ZERO_CELSIUS
    measured = model.temp_c + ZERO_CELSIUS
    scale = (kelvin / measured) ** 3 * np.exp(-SILICON_GAP_EV / BOLTZMANN_EV * (1 / kelvin - 1 / measured))
    return np.interp(out_v, model.leak_v, model.leak_a) * scale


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


def comparison_in_filter(model, skew_s, start_v, step_s=0.1e-9, settle_s=20e-9):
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
    return total + float(injected_charge(model, start_v)), low, high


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
    rising = float(charge(model, 0.0, out_v))
    falling = float(charge(model, (0.5 - duty) * period_s, out_v))
    return rising, falling, -(rising + falling) / (2 * ICP)
