#!/usr/bin/env python3
"""Trim bench: code at 27 C and 1.8 V, then UP/DN match over the output range at the corner."""

import argparse
import sys

import numpy as np

import tester
from session import SimulationError
from sissyncpump.trim import CODE_NOMINAL, TrimError

POINTS = 13


def deck(corner, bench_cells):
    lines = [f'.include "{corner.root}/cells/{name}.spice"' for name in bench_cells]
    lines += [
        "vdd vdd 0 {vdd}",
        "vio vio 0 {vdd}",
        "iref vdd iref 10u",
        "vforce out 0 {vdd/2}",
    ]
    for pin in ["up", "dn", "test_up", "test_dn", *tester.TRIM_PINS]:
        lines += tester.static_pin(pin)
    lines += [
        "xupb up_src 0 0 vio vio upb sky130_fd_sc_hd__inv_2",
        "xdnb dn_src 0 0 vio vio dnb sky130_fd_sc_hd__inv_2",
        "xcp up upb dn dnb test_up test_dn trim0 trim1 trim2 trim3 trim4 iref vbn vbnc vbpc out dum vdd 0 cp",
        "xbias vbn vbnc vbpc vtail vdd 0 bias",
        "xota out dum dum vtail vdd 0 ota",
    ]
    return lines


def sweep(session, corner, code, mode):
    tester.set_code(session, code, corner.vdd)
    tester.steer(session, mode, corner.vdd)
    low, high = corner.range
    session.command(f"dc vforce {low} {high + 1e-6} {(high - low) / (POINTS - 1)}")
    return session.vector("vforce#branch")


def worst_mismatch(session, corner, code):
    up = sweep(session, corner, code, "up")
    dn = sweep(session, corner, code, "dn")
    if len(up) != POINTS or len(dn) != POINTS:
        raise SimulationError(f"the sweep gave {len(up)} and {len(dn)} points, not {POINTS}")
    mismatch = tester.mismatch_percent(up, dn)
    worst = int(np.argmax(np.abs(mismatch)))
    low, high = corner.range

    # Log each point for the datasheet's curves
    for level, up_amps, dn_amps in zip(np.linspace(low, high, POINTS), up, dn):
        print(f"trim_point {code} {level:.4f} {up_amps:.6e} {dn_amps:.6e}")
    print(f"trim: code {code}: worst mismatch {mismatch[worst]:+.3f} % at OUT = {low + (high - low) * worst / (POINTS - 1):.3f} V")
    return float(np.max(np.abs(mismatch)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--include", default="", help="blocks read from cells/ as bench circuitry, with commas between them")
    bench_cells = [name for name in parser.parse_args().include.split(",") if name]
    corner = tester.Corner()
    session = tester.open_session(corner, "trim.sp", deck(corner, bench_cells))
    try:
        found = tester.find_code(session)
        tester.set_supply(session, corner.vdd, corner.temp)
        raw = worst_mismatch(session, corner, CODE_NOMINAL)
        trimmed = worst_mismatch(session, corner, found.code)
    except (SimulationError, TrimError) as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        return 1
    print(f"code = {found.code}")
    print(f"mismatch_raw_pct = {raw:.4f}")
    print(f"mismatch_pct = {trimmed:.4f}")
    tester.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
