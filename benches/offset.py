#!/usr/bin/env python3
"""Offset bench: trim as the tester does, then the charge of zero-skew comparisons."""

import argparse
import dataclasses
import math
import sys

import numpy as np

import tester
from session import SimulationError
from sissyncpump import ICP
from sissyncpump.measure import MeasureError, charge, edges
from sissyncpump.trim import TrimError
from stimulus import NS, PS, pwl, ticks

PERIOD = 500 * NS
FIRST_EDGE = 600 * NS
MEASURED = 4
"""The rising edge whose comparison is measured, counted from the first, after settling ones."""
RISING_MEASURED = 2
"""Comparisons measured in the rising-edge mode with the dividers in phase, and again in antiphase,
one on each edge of the halved clocks."""
SLIPPED = MEASURED + RISING_MEASURED
"""The REF rise that an extra FB pulse precedes in the rising-edge mode, which leaves the dividers in antiphase."""
EXTRA_LEAD = 40 * NS
EXTRA_WIDTH = 20 * NS
ANTIPHASE_MEASURED = SLIPPED + 2
"""The first rise measured in antiphase, after one that settles."""
STEP = 5 * PS
MAX_STEP = {0: "1n", 1: "2n"}


@dataclasses.dataclass
class Result:
    """Figures of one run; pair is None in the rising-edge mode, which has no falling comparison."""

    charges: list
    offset: float
    pair: float | None
    overlap: float
    step: float
    delays: list
    stray: float
    phases: list | None = None
    extra: float | None = None
    out_span: tuple | None = None


def rise(index):
    return FIRST_EDGE + index * PERIOD


def rising_edges(edge):
    """REF rises of the measured comparisons, in phase and then in antiphase in the rising-edge mode."""
    if not edge:
        return [rise(MEASURED)]
    return [rise(first + index) for first in (MEASURED, ANTIPHASE_MEASURED) for index in range(RISING_MEASURED)]


def fb_source(stop):
    """FB at 50% duty with one extra short pulse ahead of a REF rise.

    The extra rise moves FB's divider a count ahead of REF's, as a missed REF edge would, but it
    pumps DN for EXTRA_LEAD alone. A dropped FB edge pumps UP for a whole period (25 pC), which took
    OUT to within 9 mV of the top of the range in offset_rising at ss_cold (extracted cp).
    """
    steps = []
    for index in range(int((stop - FIRST_EDGE) // PERIOD) + 1):
        if index == SLIPPED:
            steps += [(rise(index) - EXTRA_LEAD, 1), (rise(index) - EXTRA_LEAD + EXTRA_WIDTH, 0)]
        steps += [(rise(index), 1), (rise(index) + PERIOD / 2, 0)]
    return pwl("vfb_src", "fb_src", steps)


def run_stop(edge):
    return rising_edges(edge)[-1] + PERIOD - 20 * NS


def deck(corner, duty, edge, loop_filter="loop_filter"):
    rises = rising_edges(edge)
    stop = run_stop(edge)
    if edge:
        # Only the rises start a comparison in this mode, so only they get the fine step.
        fine = ticks("vtick", "tick", rises)
    else:
        fine = ticks("vtick", "tick", sorted({rises[0], rises[0] + duty * PERIOD, rises[0] + PERIOD / 2}))
    if edge:
        fb = fb_source(stop)
    else:
        fb = f"vfb_src fb_src 0 pulse(0 {{vdd}} {FIRST_EDGE / NS - 0.05}n 0.1n 0.1n {PERIOD / 2 / NS - 0.1}n {PERIOD / NS}n)"
    lines = [
        ".options reltol=1e-4 chgtol=1e-16",
        f'.include "{corner.root}/cells/sissyncpump.spice"',
        f'.include "{corner.root}/benches/loop_filter.sp"',
        "vdd vdd 0 {vdd}",
        "vio vio 0 {vdd}",
        "iref vdd iref 10u",
        f"vref_src ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE / NS - 0.05}n 0.1n 0.1n {duty * PERIOD / NS - 0.1}n {PERIOD / NS}n)",
        fb,
        "xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2",
        "xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2",
        "vactive_src active_src 0 pwl(0 0 99.95n 0 100.05n {vdd})",
        "vhold_src hold_src 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)",
        "xbactive active_src 0 0 vio vio active sky130_fd_sc_hd__buf_2",
        "xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2",
        fine,
    ]
    for pin in ["edge", "test_up", "test_dn", *tester.TRIM_PINS]:
        lines += tester.static_pin(pin)
    lines += [
        "xdut ref fb active hold edge trim0 trim1 trim2 trim3 trim4 test_up test_dn iref out vdd 0 sissyncpump",
        "vsense out filt 0",
        f"xfilter filt 0 {loop_filter}",
        # The tester's forcing source sits behind a resistor that the transient sets to 1 Tohm.
        "rforce filt force 1",
        "vforce force 0 {vdd/2}",
        ".ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}",
        ".save i(vsense) i(vforce) v(xdut.up) v(xdut.dn)" + (" v(out)" if edge else ""),
    ]
    return lines, stop


def overlap(times, up, dn, level, start, stop):
    """Time that UP and DN are both high inside a window."""
    both = ((up > level) & (dn > level)).astype(float)
    return charge(times, both, start, stop)


def high_time(times, up, dn, level, start, stop):
    """Time that UP or DN is high inside a window."""
    either = ((up > level) | (dn > level)).astype(float)
    return charge(times, either, start, stop)


def gate_edges(times, up, dn, level, start, stop):
    """First and last UP or DN edge inside a window."""
    found = [time for trace in (up, dn) for time in edges(times, trace, level) if start <= time <= stop]
    if not found:
        raise MeasureError(f"no UP or DN edge from {start / NS:.1f} to {stop / NS:.1f} ns")
    return min(found), max(found)


def coarsest_step(times, first, last, settle=1 * NS):
    """Longest time step from the first gate edge to settle after the last.

    The steering switches carry current for about 0.6 ns after their gates' last edge at ss_cold.
    """
    begin = max(np.searchsorted(times, first) - 1, 0)
    end = np.searchsorted(times, last + settle) + 1
    return float(np.max(np.diff(times[begin:end])))


def comparison_windows(edge):
    """Charge windows and the spans in which each comparison's overlap is read."""
    rises = rising_edges(edge)
    if edge:
        # Each window runs a whole period, so that a falling comparison that the mode should skip counts in it.
        charges = [(rise - 50 * NS, rise + PERIOD - 50 * NS) for rise in rises]
        spans = [(rise - 1 * NS, rise + 10 * NS) for rise in rises]
    else:
        rise, fall, stop = rises[0], rises[0] + PERIOD / 2, run_stop(edge)
        charges = [(rise - 50 * NS, fall - 30 * NS), (fall - 30 * NS, stop - 5 * NS)]
        spans = [(rise - 1 * NS, rise + 10 * NS), (fall - 1 * NS, fall + 10 * NS)]
    return charges, spans


def output_span(times, out, start, low, high):
    """Lowest and highest OUT from start to the end of the run, which must stay inside the range."""
    times = np.asarray(times, dtype=float)
    out = np.asarray(out, dtype=float)
    if out.shape != times.shape or not np.all(np.isfinite(out)):
        raise MeasureError("OUT is missing or not a number")
    late = out[times >= start]
    if late.size == 0:
        raise MeasureError(f"no OUT after {start / NS:.0f} ns")
    span = float(late.min()), float(late.max())
    if span[0] < low or span[1] > high:
        raise MeasureError(f"OUT ran from {span[0]:.3f} to {span[1]:.3f} V after the extra FB edge, "
                           f"outside {low:.3f} to {high:.3f} V")
    return span


def measure(times, current, up, dn, level, edge, out=None, limits=None):
    """Charges, offset, overlap and the time UP or DN stays high away from the comparisons.

    In the rising-edge mode out and limits (lowest and highest OUT) are needed as well.
    """
    charges, spans = comparison_windows(edge)
    found = [charge(times, current, start, stop) for start, stop in charges]
    if not all(map(math.isfinite, found)):
        raise MeasureError("a charge is not a number")

    # Check the overlap and the time step of every comparison
    widths = [overlap(times, up, dn, level, start, stop) for start, stop in spans]
    if min(widths) <= 0:
        raise MeasureError("UP and DN never overlapped, so a comparison is missing")
    gates = [gate_edges(times, up, dn, level, start, stop) for start, stop in spans]
    steps = [coarsest_step(times, first, last) for first, last in gates]
    if max(steps) > STEP * 1.001:
        raise MeasureError(f"a {max(steps) / PS:.1f} ps step crosses a comparison, so the fine span misses an edge")

    stray = sum(high_time(times, up, dn, level, span[1], window[1]) for span, window in zip(spans, charges))
    delays = [(first - span[0] - 1 * NS, last - span[0] - 1 * NS) for (first, last), span in zip(gates, spans)]
    if edge:
        # Check that the extra FB edge set DN until the REF rise
        if out is None or limits is None:
            raise MeasureError("the rising-edge mode needs OUT and its range")
        extra = high_time(times, dn, dn, level, rise(SLIPPED) - PERIOD / 2, rise(SLIPPED) + 10 * NS)
        if not 0.8 * EXTRA_LEAD < extra < EXTRA_LEAD + 10 * NS:
            raise MeasureError(f"DN high {extra / NS:.1f} ns at the extra FB edge, not about {EXTRA_LEAD / NS:.0f} ns, "
                               "so the dividers may still run in phase")
        span = output_span(times, out, rise(SLIPPED) - EXTRA_LEAD, *limits)

        phases = [max(abs(value) for value in found[start:start + RISING_MEASURED]) / ICP
                  for start in (0, RISING_MEASURED)]
        return Result(found, max(phases), None, max(widths), max(steps), delays, stray, phases, extra, span)
    pair = -sum(found) / (2 * ICP)
    return Result(found, abs(pair), pair, max(widths), max(steps), delays, stray)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--duty", type=float, default=0.5, help="REF duty cycle (FB keeps 50 %%)")
    parser.add_argument("--edge", type=int, choices=[0, 1], default=0, help="EDGE pin: 1 compares rising edges only")
    parser.add_argument("--filter", choices=["loop_filter", "loop_filter_rising"], default="loop_filter",
                        help="loop filter subcircuit; loop_filter_rising is the rising-edge mode's scaled filter")
    arguments = parser.parse_args()
    corner = tester.Corner()
    lines, stop = deck(corner, arguments.duty, arguments.edge, arguments.filter)
    session = tester.open_session(corner, "offset.sp", lines)
    try:
        # Set EDGE in standby at each supply that the tester applies
        tester.set_pin(session, "edge", arguments.edge, tester.TRIM_VDD)
        found = tester.find_code(session)
        tester.set_supply(session, corner.vdd, corner.temp)
        tester.set_pin(session, "edge", arguments.edge, corner.vdd)
        tester.set_code(session, found.code, corner.vdd)
        session.command(f"alter vforce dc={corner.centre}")
        up = tester.reading(session, "up", corner.vdd)
        dn = tester.reading(session, "dn", corner.vdd)
        tester.steer(session, None, corner.vdd)

        session.command("alter rforce 1e12")
        # A 2 ns maximum step moved the rising charge of the double-edge mode by 0.02 fC at tt, so
        # that mode keeps 1 ns; the rising-edge mode's charges moved by 0.0001 fC.
        session.command(f"tran 0.1n {stop / NS}n 0 {MAX_STEP[arguments.edge]}")
        out = session.vector("out") if arguments.edge else None
        result = measure(session.vector("time"), session.vector("vsense#branch"), session.vector("xdut.up"),
                         session.vector("xdut.dn"), corner.vdd / 2, arguments.edge, out, corner.range)
    except (SimulationError, TrimError, MeasureError) as error:
        print(f"offset: failed: {error}", file=sys.stderr)
        return 1

    charges = ", ".join(f"{value * 1e15:+.3f}" for value in result.charges)
    mode = "rising edges" if arguments.edge else "both edges"
    delays = ", ".join(f"{first / NS:.2f} to {last / NS:.2f}" for first, last in result.delays)
    print(f"offset: code {found.code}, {mode}, charges {charges} fC, duty {arguments.duty:.2f}, {arguments.filter}")
    print(f"offset: UP and DN edges {delays} ns after the input edges of each comparison, longest step across them {result.step / PS:.1f} ps, "
          f"UP or DN high {result.stray / NS:.3f} ns away from the comparisons")
    print(f"code = {found.code}")
    if arguments.edge:
        print(f"offset: extra FB edge {EXTRA_LEAD / NS:.0f} ns ahead of the REF rise at {rise(SLIPPED) / NS:.0f} ns, "
              f"DN high {result.extra / NS:.1f} ns, "
              f"OUT from {result.out_span[0]:.3f} to {result.out_span[1]:.3f} V after it")
        for name, start, phase in zip(("in_phase", "antiphase"), (0, RISING_MEASURED), result.phases):
            for index, value in enumerate(result.charges[start:start + RISING_MEASURED]):
                print(f"q_{name}_{index + 1}_fc = {value * 1e15:.4f}")
            print(f"offset_{name}_ps = {phase * 1e12:.3f}")
        print(f"out_min_v = {result.out_span[0]:.4f}")
        print(f"out_max_v = {result.out_span[1]:.4f}")
    else:
        print(f"q_rise_fc = {result.charges[0] * 1e15:.4f}")
        print(f"q_fall_fc = {result.charges[1] * 1e15:.4f}")
        print(f"pair_offset_ps = {result.pair * 1e12:.3f}")
    print(f"offset_ps = {result.offset * 1e12:.3f}")
    print(f"overlap_ns = {result.overlap / NS:.4f}")
    print(f"mismatch_at_out_pct = {abs(tester.mismatch_percent(up, dn)):.4f}")
    tester.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
