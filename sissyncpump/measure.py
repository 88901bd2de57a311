"""Edges, charge windows, the ideal tri-state PFD and the INL fit."""

import dataclasses
import math

import numpy as np


class MeasureError(ValueError):
    """A waveform or a list that can't be measured."""


@dataclasses.dataclass(frozen=True)
class Comparison:
    """One pulse of an ideal tri-state PFD: sign +1 for UP, -1 for DN."""

    start: float
    end: float
    sign: int

    @property
    def width(self):
        return self.end - self.start


def _trace(times, values, what):
    if times is None or values is None:
        raise MeasureError(f"{what}: a waveform is missing")
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: a waveform is not numeric") from None
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError(f"{what}: time and value need equal lengths of two or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: a waveform holds a value that is not a number")
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{what}: time runs backwards")
    return times, values


def _crossings(times, values, level, what, rising_only):
    times, values = _trace(times, values, what)
    above = values > level
    moved = above[1:] != above[:-1]
    if rising_only:
        moved &= above[1:]
    found = []
    for index in np.nonzero(moved)[0]:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = times[index], times[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def edges(times, values, level):
    """Times at which the trace crosses level, either way, by linear interpolation."""
    return _crossings(times, values, level, "edges", rising_only=False)


def rising_edges(times, values, level):
    """Times at which the trace crosses level upwards."""
    return _crossings(times, values, level, "rising_edges", rising_only=True)


def level_at(times, values, when):
    """The trace's value at a time inside it."""
    times, values = _trace(times, values, "level_at")
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"level_at: {when:g} s lies outside the trace")
    return float(np.interp(when, times, values))


def charge(times, current, start, stop):
    """Integral of current from start to stop, with the ends interpolated."""
    times, current = _trace(times, current, "charge")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"charge: window {start!r} to {stop!r} is empty")
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"charge: window {start:g} to {stop:g} s lies outside the trace")
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    i = np.concatenate(([np.interp(start, times, current)], current[inside], [np.interp(stop, times, current)]))
    return float(np.sum((t[1:] - t[:-1]) * (i[1:] + i[:-1]) / 2))


def ideal_pfd(ref_edges, fb_edges):
    """Pulses of a tri-state PFD that acts on every edge of REF and FB, with no delay.

    A REF edge raises UP unless DN is high, in which case it ends the DN pulse; FB is the mirror.
    An edge of the leading input while its own output is already high only extends the pulse.
    """
    events = []
    for name, times in (("ref", ref_edges), ("fb", fb_edges)):
        if times is None:
            raise MeasureError(f"ideal_pfd: the {name} edges are missing")
        for time in times:
            try:
                value = float(time)
            except (TypeError, ValueError):
                raise MeasureError(f"ideal_pfd: {name} edge {time!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"ideal_pfd: {name} edge {time!r} is not a number")
            events.append((value, +1 if name == "ref" else -1))
    events.sort()

    state, since, pulses = 0, None, []
    for time, sign in events:
        if state == 0:
            state, since = sign, time
        elif state == -sign:
            pulses.append(Comparison(since, time, state))
            state, since = 0, None
    return pulses


def windows(comparisons, start, stop):
    """Charge windows, one for each comparison, closing halfway to the next one.

    The first opens at start and the last closes at stop, so together they cover start to stop.
    """
    if not comparisons:
        raise MeasureError("windows: there is no comparison")
    if not start <= comparisons[0].start or not comparisons[-1].end <= stop:
        raise MeasureError("windows: a comparison lies outside start to stop")
    bounds = [start]
    for before, after in zip(comparisons, comparisons[1:]):
        if after.start < before.end:
            raise MeasureError("windows: comparisons overlap")
        bounds.append((before.end + after.start) / 2)
    bounds.append(stop)
    return list(zip(bounds[:-1], bounds[1:]))


def charge_ratios(times, current, comparisons, start, stop, icp):
    """Measured charge of each window over the ideal one, sign included."""
    ratios = []
    for comparison, (begin, end) in zip(comparisons, windows(comparisons, start, stop)):
        ideal = comparison.sign * icp * comparison.width
        if ideal == 0:
            raise MeasureError(f"charge_ratios: the comparison at {comparison.start:g} s has no width")
        ratios.append(charge(times, current, begin, end) / ideal)
    return ratios


def inl_percent(skews, charges, full_scale):
    """Largest distance from the least-squares line, as a percentage of full_scale."""
    try:
        x = np.asarray(skews, dtype=float)
        y = np.asarray(charges, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("inl: a point is not numeric") from None
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError("inl: skews and charges need equal lengths of three or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or not full_scale > 0:
        raise MeasureError("inl: a point or the full scale is not a usable number")
    slope, offset = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + offset))) / full_scale * 100)


def awake_spans(times, hold, level, settle=20e-9):
    """(window opens, hold falls, hold rises or the trace ends) for each wake.

    The first window of a wake opens where the standby before it began, so that it holds whatever the
    pump did in standby. HOLD is read from settle on, once the control logic's reset has reached it.
    """
    times, hold = _trace(times, hold, "awake_spans")
    settled = times >= settle
    if not settled.any() or hold[settled][0] < level:
        raise MeasureError("awake_spans: hold must be high once the logic is reset")
    steps = edges(times[settled], hold[settled], level)
    if not steps:
        raise MeasureError("awake_spans: hold never falls")
    falls, rises = steps[0::2], steps[1::2] + [float(times[-1])]
    opens = [float(times[0])] + rises[:-1]
    return list(zip(opens, falls, rises))


def wake_modes(times, hold, edge, level):
    """For each wake, True where the EDGE pin is high when HOLD falls, so only rising edges count."""
    if edge is None:
        return [False] * len(awake_spans(times, hold, level))
    return [level_at(times, edge, falls) > level for _, falls, _ in awake_spans(times, hold, level)]


def wake_comparisons(times, ref, fb, hold, current, icp, edge=None):
    """(comparison, charge ratio) of every comparison while awake, one list for each wake.

    The ideal PFD sees the same edges, or their rising edges alone in a wake with the EDGE pin
    high. A pair in progress when HOLD falls is left out, as the release latch leaves it out.
    """
    times, ref = _trace(times, ref, "wake_comparisons")
    level = float(np.max(ref)) / 2
    both = ideal_pfd(edges(times, ref, level), edges(times, fb, level))
    rising = ideal_pfd(rising_edges(times, ref, level), rising_edges(times, fb, level))
    wakes = []
    for (opens, falls, rises), rising_only in zip(awake_spans(times, hold, level), wake_modes(times, hold, edge, level)):
        pulses = rising if rising_only else both
        kept = [pulse for pulse in pulses if falls < pulse.start and pulse.end < rises]
        wakes.append(list(zip(kept, charge_ratios(times, current, kept, opens, rises, icp))))
    return wakes


def wake_ratios(times, ref, fb, hold, current, icp, edge=None):
    """Charge ratios of every comparison while awake, one list for each wake."""
    return [[ratio for _, ratio in wake] for wake in wake_comparisons(times, ref, fb, hold, current, icp, edge)]


def lead_balance(pairs):
    """(DN-leading mean, UP-leading mean, difference in percent) of (comparison, ratio) pairs.

    The difference is taken over the mean of the two magnitudes, so a reversed source reads 200%.
    """
    if pairs is None:
        raise MeasureError("lead_balance: the comparisons are missing")
    grouped = {-1: [], +1: []}
    for pair in pairs:
        try:
            comparison, ratio = pair
            ratio = float(ratio)
            sign = comparison.sign
        except (TypeError, ValueError, AttributeError):
            raise MeasureError(f"lead_balance: {pair!r} is not a comparison and a ratio") from None
        if sign not in grouped or not math.isfinite(ratio):
            raise MeasureError(f"lead_balance: {pair!r} has no usable sign or ratio")
        grouped[sign].append(ratio)
    for sign, name in ((-1, "DN"), (+1, "UP")):
        if not grouped[sign]:
            raise MeasureError(f"lead_balance: there is no {name}-leading comparison")
    dn_mean = sum(grouped[-1]) / len(grouped[-1])
    up_mean = sum(grouped[+1]) / len(grouped[+1])
    scale = (abs(dn_mean) + abs(up_mean)) / 2
    if scale == 0:
        raise MeasureError("lead_balance: both means are zero")
    return dn_mean, up_mean, 100 * abs(dn_mean - up_mean) / scale
