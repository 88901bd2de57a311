#!/usr/bin/env python3
"""Power-up bench: source gate settling, then the release window with starting clocks."""

import argparse
import dataclasses
import os
import sys

import numpy as np

import tester
from session import SimulationError
from sissyncpump.measure import MeasureError, charge, edges, level_at, rising_edges
from stimulus import NS

US = 1e-6
RAMP = 10 * US
STATIC_PINS = ["active", "hold", "edge", "test_up", "test_dn", *tester.TRIM_PINS]
TRIM_CODE = 16

# gate settling
# The 20 pF filters hold about 14 pC, so reltol 1e-5 asks for about 0.1 fC and chgtol must lie
# below that. abstol lies six decades below the 100 nA band of a 50 uA source.
GATE_STOP = 2000 * US
GATE_STEP_MAX = 2 * US
GATE_BAND = 2e-3
GATE_RELTOL = 1e-5
GATE_SOLVER = "abstol=1e-13 chgtol=1e-17 method=gear"
LATE_FRACTION = 0.25
DRIFT_SHARE = 0.1

# relation of the clocks
CLOCK_START = 0.2 * US
HOLD_DELAY = 20 * NS
FB_DUTY = 0.5
WHOLE = 2 * NS
RELATION_PINS = ["ref", "fb", "active", "hold", "edge"]
RELATION_NODES = {"ref": "ref", "fb": "fb", "hold": "hold", "closed": "xdut.closed", "up": "up", "dn": "dn"}
SWITCH_LOAD = "20f"
RELATION_RELTOL = 1e-3
RELATION_SOLVER = "abstol=1e-12 chgtol=1e-14 method=gear"


@dataclasses.dataclass(frozen=True)
class Start:
    """Levels of REF and FB while stopped, then clocks with FB's rise skew after REF's (plus half a period in antiphase)."""

    edge_mode: int
    frequency: float
    ref_duty: float
    skew: float
    ref_stopped: int
    fb_stopped: int
    antiphase: bool = False

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def name(self):
        relation = "antiphase" if self.antiphase else "in phase"
        stop = "equal" if self.ref_stopped == self.fb_stopped else "apart"
        return (f"EDGE {self.edge_mode}, {self.frequency / 1e6:g} MHz, REF duty {100 * self.ref_duty:g} %, {relation}, "
                f"FB {self.skew / NS:+g} ns, stopped {stop}")


def skewed_starts(edge_mode, frequencies, duties, skews, antiphase=False):
    """Each relation from both stops: levels equal and levels apart."""
    return [Start(edge_mode, frequency, duty, skew, 1, stopped, antiphase)
            for frequency in frequencies for duty in duties for skew in skews for stopped in (1, 0)]


# Each set holds, for every relation, one stop that agrees with it and one that opposes it.
START_SETS = {
    "ci": skewed_starts(0, (1e6, 4e6), (0.5,), (50 * NS, -50 * NS)) + skewed_starts(1, (1e6, 4e6), (0.45,), (50 * NS, -50 * NS)),
    "antiphase": skewed_starts(0, (1e6, 4e6), (0.5,), (50 * NS, -50 * NS), antiphase=True),
    "duty": skewed_starts(1, (1e6, 4e6), (0.2, 0.8), (50 * NS, -50 * NS)),
    "wide": skewed_starts(1, (2e6,), (0.5,), tuple(sign * skew * NS for skew in (100, 150, 200, 225, 240)
                                                   for sign in (1, -1))),
}


def ramp(level):
    """PWL points of a pin that rises with VDD to level."""
    return f"0 0 {RAMP / NS:.1f}n {level}"


def flat(level):
    """PWL points of a pin that stands at level from the operating point on."""
    return f"0 {level} 1 {level}"


def clock_points(stopped, first_rise, duty, period, stop, vdd):
    """PWL points of a clock that stands at a level, then runs from CLOCK_START.

    Its rising edges fall on first_rise plus whole periods, and its first edge is the first one after
    CLOCK_START that leaves the stopped level.
    """
    events = []
    rise = first_rise - 2 * period
    while rise < stop:
        events += [(rise, 1), (rise + duty * period, 0)]
        rise += period
    points = [(0.0, stopped * vdd)]
    level = stopped
    for time, new in events:
        if time < CLOCK_START or new == level:
            continue
        points += [(time - 0.05 * NS, level * vdd), (time + 0.05 * NS, new * vdd)]
        level = new
    return " ".join(f"{time / NS:.3f}n {value:g}" for time, value in points)


def deck(corner):
    # supplies, reference and forced output
    lines = [
        f'.include "{corner.root}/cells/sissyncpump.spice"',
        f"vdd vdd 0 pwl({ramp(corner.vdd)})",
        f"vio vio 0 pwl({ramp(corner.vdd)})",
        # IREF stops 0.1 V below VDD, as a pMOS mirror would. An ideal source drives the reference line
        # to about 11 V early in the ramp, while its cascode gate is still low, and overcharges the DN filter.
        "biref vdd iref i = 10u * 0.5 * (1 + tanh((v(vdd) - v(iref) - 0.1) / 0.03))",
        # The force rises with VDD, since OUT above VDD would forward-bias the pMOS drains in the ramp.
        f"vforce out 0 pwl({ramp(corner.centre)})",

        # clocks and static pins through kit buffers
        f"vref_src ref_src 0 pwl({ramp(0)})",
        f"vfb_src fb_src 0 pwl({ramp(0)})",
        "xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2",
        "xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2",
    ]
    for pin in STATIC_PINS:
        lines += [f"v{pin}_src {pin}_src 0 pwl({ramp(0)})", f"xb{pin} {pin}_src 0 0 vio vio {pin} sky130_fd_sc_hd__buf_2"]
    lines += [
        "xdut ref fb active hold edge trim0 trim1 trim2 trim3 trim4 test_up test_dn iref out vdd 0 sissyncpump",
        ".save i(vforce)",
    ]
    return lines


def set_pins(session, corner, high):
    """Standby at code 16, as the logic leaves reset, with the pins in high also raised with VDD."""
    levels = {pin: False for pin in STATIC_PINS}
    levels.update({f"trim{bit}": bool(TRIM_CODE >> bit & 1) for bit in range(5)})
    levels["hold"] = True
    levels.update({pin: True for pin in high})
    for pin, level in levels.items():
        session.command(f"alter @v{pin}_src[pwl] = [ {ramp(corner.vdd if level else 0)} ]")


def relation_deck(corner):
    """The detector alone with the pump's switch gates as loads, for the relation runs."""
    lines = [f"vdd vdd 0 {corner.vdd}"]
    for pin in RELATION_PINS:
        lines += [f"v{pin}_src {pin}_src 0 pwl({flat(0)})", f"xb{pin} {pin}_src 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2"]
    lines += ["xdut ref fb active hold edge up upb dn dnb vdd 0 pfd"]
    lines += [f"c{node} {node} 0 {SWITCH_LOAD}" for node in ("up", "upb", "dn", "dnb")]
    lines += [".save " + " ".join(f"v({node})" for node in RELATION_NODES.values())]
    return lines


def write_deck(corner, name, lines):
    """A deck with signoff's header and netlist, written beside the bench's own."""
    path = os.path.join(corner.folder, name)
    with open(path, "w") as stream:
        stream.write("\n".join([f"* {name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', *lines, ".end"]) + "\n")
    return path


def settle_time(times, values, band, after):
    """Time after a moment until the trace stays within band (relative) of its last value."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    final = values[-1]
    if not np.isfinite(final) or final == 0:
        raise MeasureError("settle_time: the trace ends on zero or on no number")
    if not times[0] <= after < times[-1]:
        raise MeasureError(f"settle_time: {after:g} s lies outside the trace")
    deviation = np.abs(values / final - 1)
    outside = np.nonzero((deviation > band) & (times >= after))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    d0, d1 = deviation[last], deviation[last + 1]
    t0, t1 = times[last], times[last + 1]
    return float(t0 + (d0 - band) * (t1 - t0) / (d0 - d1) - after)


def late_drift(times, values, fraction):
    """Relative move of a trace over the last fraction of its run, against its last value."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    start = times[-1] - fraction * (times[-1] - times[0])
    late = values[times >= start]
    if late.size < 2:
        raise MeasureError("late_drift: the late part of the run holds fewer than two points")
    return float((np.max(late) - np.min(late)) / abs(values[-1]))


def gate_run(session, corner, mode, tighten):
    """Source current into OUT after VDD's ramp, in one test steering."""
    set_pins(session, corner, [f"test_{mode}"])
    session.command(f"option reltol={GATE_RELTOL / tighten:g} {GATE_SOLVER}")

    # Start from every node at 0 V (uic). The operating point at VDD = 0 leaves nodes near 1e-50 V,
    # and the ramp from it stops on a timestep too small.
    session.command(f"tran {GATE_STEP_MAX / NS}n {GATE_STOP / NS}n 0 {GATE_STEP_MAX / NS}n uic")
    times = session.vector("time")
    current = np.abs(session.vector("vforce#branch"))

    # Settling against the run's last value, which the late drift shows to be final
    settle = settle_time(times, current, GATE_BAND, RAMP)
    drift = late_drift(times, current, LATE_FRACTION)
    at_ramp = level_at(times, current, RAMP)
    print(f"powerup: {mode.upper()}-only {current[-1] * 1e6:.4f} uA at {GATE_STOP / US:.0f} us, "
          f"{100 * (at_ramp / current[-1] - 1):+.3f} % at the ramp's end, settled within "
          f"{100 * GATE_BAND:.1f} % {settle / US:.2f} us after it, last {100 * LATE_FRACTION:.0f} % of the run "
          f"moves {1e6 * drift:.2g} ppm, {times.size} points")
    if drift > DRIFT_SHARE * GATE_BAND:
        raise MeasureError(f"the {mode.upper()}-only current still moves {100 * drift:.4f} % late in the run")
    return settle, drift


def first_compared_edge(points, level, rising):
    """Time at which a PWL clock first crosses level after CLOCK_START, or first rises through it."""
    words = points.split()
    moments = [float(word.rstrip("n")) * NS for word in words[0::2]]
    values = [float(word) for word in words[1::2]]
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level) or (rising and after < level):
            continue
        moment = moments[index - 1] + (level - before) * (moments[index] - moments[index - 1]) / (after - before)
        if moment >= CLOCK_START:
            return moment
    raise MeasureError("first_compared_edge: the clock has no such edge")


def window_opens(times, closed, level, since):
    """First fall of closed (the release window opening) after since."""
    openings = [time for time in edges(times, closed, level)
                if time > since and level_at(times, closed, min(time + 1e-12, times[-1])) < level]
    if not openings:
        raise MeasureError("window_opens: the release window never opened")
    return openings[0]


def first_comparison(times, up, dn, level, release, span):
    """(start, UP-less-DN width) of the first comparison after release, over span from its start."""
    starts = [time for time in rising_edges(times, up, level) + rising_edges(times, dn, level) if time > release]
    if not starts:
        raise MeasureError("first_comparison: no UP or DN pulse after the release")
    first = min(starts)
    if first + span > times[-1]:
        raise MeasureError("first_comparison: the run ends inside the first comparison's span")
    width = charge(times, up, first - 1 * NS, first + span) - charge(times, dn, first - 1 * NS, first + span)
    return first, width / (2 * level)


def worst_error(results):
    """The largest distance of a first comparison from its ideal, and its start's name."""
    if not results:
        raise MeasureError("worst_error: there is no start")
    name, error = max(((name, abs(width - ideal)) for name, (width, ideal) in results.items()), key=lambda item: item[1])
    if not np.isfinite(error):
        raise MeasureError(f"worst_error: {name} has no finite width")
    return error, name


def relation_run(session, corner, start, tighten):
    """Clocks stopped long enough to settle everything, then running, and HOLD's fall 20 ns after the first edge
    that the mode compares (any edge with both edges compared, a rising one in the rising-edge mode).

    The run starts from the detector's operating point, which is its state after a long stop.
    """
    period = start.period
    ref_rise = CLOCK_START + period / 2
    fb_rise = ref_rise + start.skew + (period / 2 if start.antiphase else 0)
    spacing = period / 2 if start.edge_mode == 0 else period
    ref_points = clock_points(start.ref_stopped, ref_rise, start.ref_duty, period, CLOCK_START + 5 * period, corner.vdd)
    fb_points = clock_points(start.fb_stopped, fb_rise, FB_DUTY, period, CLOCK_START + 5 * period, corner.vdd)
    rising = start.edge_mode == 1
    first_edge = min(first_compared_edge(points, corner.vdd / 2, rising) for points in (ref_points, fb_points))
    hold_fall = first_edge + HOLD_DELAY
    stop = first_edge + max(2.2 * period, 1 * US) + 0.9 * spacing

    # ACTIVE high, HOLD falling while the relation is timed
    session.command(f"alter @vactive_src[pwl] = [ {flat(corner.vdd)} ]")
    session.command(f"alter @vedge_src[pwl] = [ {flat(corner.vdd * start.edge_mode)} ]")
    hold_points = f"0 {corner.vdd} {hold_fall / NS:.3f}n {corner.vdd} {hold_fall / NS + 0.1:.3f}n 0"
    session.command(f"alter @vhold_src[pwl] = [ {hold_points} ]")
    session.command(f"alter @vref_src[pwl] = [ {ref_points} ]")
    session.command(f"alter @vfb_src[pwl] = [ {fb_points} ]")
    session.command(f"option reltol={RELATION_RELTOL / tighten:g} {RELATION_SOLVER}")
    # Keep the step at 2 ns. At 10 ns one step spans the release and the FB flip-flop sets with its clock high.
    session.command(f"tran 1n {stop / NS:.1f}n 0 2n")
    times = session.vector("time")
    traces = {name: session.vector(node) for name, node in RELATION_NODES.items()}

    # window and first comparison
    level = corner.vdd / 2
    compared = rising_edges if rising else edges
    clock_edges = sorted(time for time in compared(times, traces["ref"], level) + compared(times, traces["fb"], level)
                         if time > CLOCK_START - 1 * NS)
    if not clock_edges:
        raise MeasureError(f"relation: the clocks never moved in {start.name}")
    first = clock_edges[0]
    opens = window_opens(times, traces["closed"], level, first) - first
    released = [time for time in edges(times, traces["hold"], level) if time > CLOCK_START]
    if not released:
        raise MeasureError(f"relation: HOLD never fell in {start.name}")
    begins, width = first_comparison(times, traces["up"], traces["dn"], level, released[0], 0.8 * spacing)
    print(f"powerup: {start.name}: window opens {opens / US:.4f} us after the first compared edge, "
          f"first comparison {(begins - first) / US:.4f} us after it, {width / NS:+.2f} ns against {start.skew / NS:+.0f} ns")
    return opens, width


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tighten", type=float, default=1, help="divide every run's reltol by this, to check the figures")
    parser.add_argument("--starts", choices=sorted(START_SETS), default="ci",
                        help="ci: the bench's own starts with the gate runs; antiphase, duty, wide: antiphase "
                             "starts, the rising-edge mode's duty ends and its wide skews, without the gate runs")
    arguments = parser.parse_args()
    corner = tester.Corner()
    try:
        # gate settling on the whole macro, then the detector alone
        gates = {}
        if arguments.starts == "ci":
            session = tester.open_session(corner, "powerup.sp", deck(corner))
            gates = {mode: gate_run(session, corner, mode, arguments.tighten) for mode in ("up", "dn")}
            session.load(write_deck(corner, "powerup_relation.sp", relation_deck(corner)))
        else:
            session = tester.open_session(corner, "powerup_relation.sp", relation_deck(corner))
        relations = {start.name: (start, *relation_run(session, corner, start, arguments.tighten))
                     for start in START_SETS[arguments.starts]}
        error, worst = worst_error({name: (width, start.skew) for name, (start, _, width) in relations.items()})
    except (SimulationError, MeasureError) as error:
        print(f"powerup: failed: {error}", file=sys.stderr)
        return 1

    # figures
    figures = {}
    for mode, (settle, drift) in gates.items():
        figures[f"gate_settle_{mode}_us"] = f"{settle / US:.3f}"
        figures[f"gate_drift_{mode}_ppm"] = f"{1e6 * drift:.3g}"
    if gates:
        figures["gate_settle_us"] = f"{max(settle for settle, _ in gates.values()) / US:.3f}"
    # relation_settle_us runs from the first clock edge until the release window first opens, the worst
    # start. relation_first_error_ns is the first comparison after HOLD's fall against the skew, the worst start.
    figures["relation_settle_us"] = f"{max(opens for _, opens, _ in relations.values()) / US:.4f}"
    figures["relation_first_error_ns"] = f"{error / NS:.3f}"
    print(f"powerup: worst first comparison in {worst}")
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))
    tester.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
