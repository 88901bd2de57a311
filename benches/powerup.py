#!/usr/bin/env python3
"""Power-up bench: source gate settling, then the relation filter with running clocks."""

import argparse
import dataclasses
import sys

import numpy as np

import tester
from session import SimulationError
from sissyncpump.measure import MeasureError, edges, level_at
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

# relation filter
PERIOD = 1 * US
CLOCK_START = 25 * US
CLOCKS_RUN = 5 * US
RELATION_NODES = {"ref": "ref", "fb": "fb", "filter": "xdut.xpfd.filt", "schmitt": "xdut.xpfd.pol_b",
                  "closed": "xdut.xpfd.closed", "same": "xdut.xpfd.same"}
RELATION_RELTOL = 1e-3
RELATION_SOLVER = "abstol=1e-12 chgtol=1e-14 method=gear"


@dataclasses.dataclass(frozen=True)
class Start:
    """Levels of REF and FB while stopped, and the delay of each one's first edge after the clocks start."""

    name: str
    prevailing_same: bool
    ref_stopped: int
    fb_stopped: int
    ref_delay: float
    fb_delay: float


# Each start leaves the filter on the rail that opposes the relation of the running clocks.
STARTS = [
    Start("in_phase", True, 1, 0, PERIOD / 2, 0.0),
    Start("antiphase", False, 0, 0, 0.0, PERIOD / 2),
]


def ramp(level):
    """PWL points of a pin that rises with VDD to level."""
    return f"0 0 {RAMP / NS:.1f}n {level}"


def clock_points(stopped, first_edge, vdd, duty=0.5):
    """PWL points of a clock that stands at a level, then runs at a duty from its first edge."""
    points = [(0.0, 0.0), (RAMP, stopped * vdd)]
    level = stopped
    edge = first_edge
    stop = CLOCK_START + CLOCKS_RUN + PERIOD
    while edge < stop:
        points.append((edge - 0.05 * NS, level * vdd))
        level = 1 - level
        points.append((edge + 0.05 * NS, level * vdd))
        edge += duty * PERIOD if level else (1 - duty) * PERIOD
    return " ".join(f"{time / NS:.3f}n {value:g}" for time, value in points)


def ref_first_edge(start, duty):
    """REF's first edge at a duty, its rises where they fall at 50%; a REF stopped high first falls."""
    first = CLOCK_START + start.ref_delay
    return first + (duty - 0.5) * PERIOD if start.ref_stopped else first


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
        ".save i(vforce) " + " ".join(f"v({node})" for node in RELATION_NODES.values()),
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


def relation_times(times, traces, level, prevailing_same, since):
    """(window opens, Schmitt output crosses) after the first clock edge that follows since.

    The release window is open while closed is low, and the Schmitt output (schmitt) is low while the
    levels have agreed. It must start on the relation that opposes the clocks, cross to theirs and hold
    it, and the window must first open while REF and FB stand in that relation (same high when equal).
    """
    ref, fb, schmitt, closed, same = (traces[name] for name in ("ref", "fb", "schmitt", "closed", "same"))
    clock_edges = sorted(time for time in edges(times, ref, level) + edges(times, fb, level) if time > since)
    if not clock_edges:
        raise MeasureError("relation: the clocks never moved")
    first = clock_edges[0]

    def agrees(value):
        return (value < level) == prevailing_same

    if agrees(level_at(times, schmitt, first)):
        raise MeasureError("relation: the Schmitt output already stood on the clocks' relation at their first edge")
    if not agrees(schmitt[-1]):
        raise MeasureError("relation: the Schmitt output ends the run on the opposing relation")
    crossing = [time for time in edges(times, schmitt, level) if time > first][-1]
    openings = [time for time in edges(times, closed, level)
                if time > first and level_at(times, closed, min(time + 1e-12, times[-1])) < level]
    if not openings:
        raise MeasureError("relation: the release window never opened after the clocks started")
    if (level_at(times, same, openings[0]) > level) != prevailing_same:
        raise MeasureError("relation: the release window first opened on the opposing relation")
    return openings[0] - first, crossing - first


def relation_run(session, corner, edge_mode, start, tighten, duty):
    """Stopped clocks after VDD's ramp, then 1 MHz from a start that opposes the filter's rail."""
    set_pins(session, corner, ["edge"] if edge_mode else [])
    ref_points = clock_points(start.ref_stopped, ref_first_edge(start, duty), corner.vdd, duty)
    fb_points = clock_points(start.fb_stopped, CLOCK_START + start.fb_delay, corner.vdd)
    session.command(f"alter @vref_src[pwl] = [ {ref_points} ]")
    session.command(f"alter @vfb_src[pwl] = [ {fb_points} ]")
    session.command(f"option reltol={RELATION_RELTOL / tighten:g} {RELATION_SOLVER}")
    session.command(f"tran 1n {(CLOCK_START + CLOCKS_RUN) / NS}n 0 10n uic")
    times = session.vector("time")
    traces = {name: session.vector(node) for name, node in RELATION_NODES.items()}
    opens, crossing = relation_times(times, traces, corner.vdd / 2, start.prevailing_same, RAMP)
    # HOLD stays high, so the latch itself stays shut. The window is what would pass HOLD's fall.
    print(f"powerup: EDGE {edge_mode}, {start.name}: filter at "
          f"{level_at(times, traces['filter'], CLOCK_START - 1 * NS):.3f} V when the clocks start, Schmitt output "
          f"crosses {crossing / US:.4f} us and the window opens {opens / US:.4f} us after their first edge")
    return opens


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tighten", type=float, default=1, help="divide every run's reltol by this, to check the figures")
    parser.add_argument("--duty", type=float, default=0.5,
                        help="REF duty cycle in the rising-edge mode's relation runs (FB keeps 50 %%)")
    arguments = parser.parse_args()
    tighten, duty = arguments.tighten, arguments.duty
    corner = tester.Corner()
    session = tester.open_session(corner, "powerup.sp", deck(corner))
    try:
        gates = {mode: gate_run(session, corner, mode, tighten) for mode in ("up", "dn")}
        # A duty off 50% belongs to the rising-edge mode, so the double-edge runs keep 50%.
        relations = {(edge_mode, start.name): relation_run(session, corner, edge_mode, start, tighten,
                                                           duty if edge_mode else 0.5)
                     for edge_mode in (0, 1) for start in STARTS}
    except (SimulationError, MeasureError) as error:
        print(f"powerup: failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    for mode, (settle, drift) in gates.items():
        figures[f"gate_settle_{mode}_us"] = f"{settle / US:.3f}"
        figures[f"gate_drift_{mode}_ppm"] = f"{1e6 * drift:.3g}"
    figures["gate_settle_us"] = f"{max(settle for settle, _ in gates.values()) / US:.3f}"
    for (edge_mode, name), settle in relations.items():
        figures[f"relation_settle_edge{edge_mode}_{name}_us"] = f"{settle / US:.4f}"
    # relation_settle_us is the time from the first clock edge until the release window first opens,
    # the worst of the two starts in both modes. It can open only once the Schmitt output has taken
    # the clocks' relation, and it must then open on that relation.
    figures["relation_settle_us"] = f"{max(relations.values()) / US:.4f}"
    figures["relation_duty"] = f"{duty:g}"
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))
    tester.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
