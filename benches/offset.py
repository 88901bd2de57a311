#!/usr/bin/env python3
"""Offset bench: trim as the tester does, then the charge of a rising and a falling comparison at zero skew."""

import argparse
import sys

import numpy as np

import tester
from session import SimulationError
from sissyncpump import ICP
from sissyncpump.measure import MeasureError, charge
from sissyncpump.trim import TrimError
from stimulus import NS, ticks

PERIOD = 500 * NS
FIRST_EDGE = 600 * NS
MEASURED = 4
"""The rising edge whose comparison is measured, counted from the first, after settling ones."""


def deck(corner, duty):
    rise = FIRST_EDGE + MEASURED * PERIOD
    fall_ref = rise + duty * PERIOD
    fall_fb = rise + PERIOD / 2
    stop = rise + PERIOD - 20 * NS
    lines = [
        ".options reltol=1e-4 chgtol=1e-16",
        f'.include "{corner.root}/cells/sissyncpump.spice"',
        f'.include "{corner.root}/benches/loop_filter.sp"',
        "vdd vdd 0 {vdd}",
        "vio vio 0 {vdd}",
        "iref vdd iref 10u",
        f"vref_src ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE / NS - 0.05}n 0.1n 0.1n {duty * PERIOD / NS - 0.1}n {PERIOD / NS}n)",
        f"vfb_src fb_src 0 pulse(0 {{vdd}} {FIRST_EDGE / NS - 0.05}n 0.1n 0.1n {PERIOD / 2 / NS - 0.1}n {PERIOD / NS}n)",
        "xbref ref_src 0 0 vio vio ref sky130_fd_sc_hd__buf_2",
        "xbfb fb_src 0 0 vio vio fb sky130_fd_sc_hd__buf_2",
        "vactive_src active_src 0 pwl(0 0 99.95n 0 100.05n {vdd})",
        "vhold_src hold_src 0 pwl(0 {vdd} 299.95n {vdd} 300.05n 0)",
        "xbactive active_src 0 0 vio vio active sky130_fd_sc_hd__buf_2",
        "xbhold hold_src 0 0 vio vio hold sky130_fd_sc_hd__buf_2",
        ticks("vtick", "tick", sorted({rise, fall_ref, fall_fb})),
    ]
    for pin in ["edge", "test_up", "test_dn", *tester.TRIM_PINS]:
        lines += tester.static_pin(pin)
    lines += [
        "xdut ref fb active hold edge trim0 trim1 trim2 trim3 trim4 test_up test_dn iref out vdd 0 sissyncpump",
        "vsense out filt 0",
        "xfilter filt 0 loop_filter",
        # The tester's forcing source sits behind a resistor that the transient sets to 1 Tohm.
        "rforce filt force 1",
        "vforce force 0 {vdd/2}",
        ".ic v(out)={(vdd+0.25)/2} v(filt)={(vdd+0.25)/2} v(xfilter.mid)={(vdd+0.25)/2}",
        ".save i(vsense) i(vforce) v(xdut.up) v(xdut.dn)",
    ]
    return lines, rise, stop


def overlap(times, up, dn, level, start, stop):
    """Time that UP and DN are both high inside a window."""
    both = ((up > level) & (dn > level)).astype(float)
    return charge(times, both, start, stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--duty", type=float, default=0.5, help="REF duty cycle (FB keeps 50 %%)")
    arguments = parser.parse_args()
    corner = tester.Corner()
    lines, rise, stop = deck(corner, arguments.duty)
    session = tester.open_session(corner, "offset.sp", lines)
    try:
        found = tester.find_code(session)
        tester.set_supply(session, corner.vdd, corner.temp)
        tester.set_code(session, found.code, corner.vdd)
        session.command(f"alter vforce dc={corner.centre}")
        up = tester.reading(session, "up", corner.vdd)
        dn = tester.reading(session, "dn", corner.vdd)
        tester.steer(session, None, corner.vdd)

        session.command("alter rforce 1e12")
        session.command(f"tran 0.1n {stop / NS}n 0 1n")
        times = session.vector("time")
        current = session.vector("vsense#branch")
        up_node = session.vector("xdut.up")
        dn_node = session.vector("xdut.dn")
        fall = rise + PERIOD / 2
        q_rise = charge(times, current, rise - 50 * NS, fall - 30 * NS)
        q_fall = charge(times, current, fall - 30 * NS, stop - 5 * NS)
        widths = [overlap(times, up_node, dn_node, corner.vdd / 2, rise - 1 * NS, rise + 10 * NS),
                  overlap(times, up_node, dn_node, corner.vdd / 2, fall - 1 * NS, fall + 10 * NS)]
    except (SimulationError, TrimError, MeasureError) as error:
        print(f"offset: failed: {error}", file=sys.stderr)
        return 1
    if min(widths) <= 0:
        print("offset: failed: UP and DN never overlapped, so a comparison is missing", file=sys.stderr)
        return 1

    pair = -(q_rise + q_fall) / (2 * ICP)
    print(f"offset: code {found.code}, Q_rise {q_rise * 1e15:+.3f} fC, Q_fall {q_fall * 1e15:+.3f} fC, duty {arguments.duty:.2f}")
    print(f"code = {found.code}")
    print(f"q_rise_fc = {q_rise * 1e15:.4f}")
    print(f"q_fall_fc = {q_fall * 1e15:.4f}")
    print(f"pair_offset_ps = {pair * 1e12:.3f}")
    print(f"offset_ps = {abs(pair) * 1e12:.3f}")
    print(f"overlap_ns = {max(widths) / NS:.4f}")
    print(f"mismatch_at_out_pct = {abs(tester.mismatch_percent(up, dn)):.4f}")
    tester.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
