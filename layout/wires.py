#!/usr/bin/env python3
"""Steering-switch gate line capacitance from the extracted cp."""
import sys
from collections import defaultdict
from pathlib import Path

NETLIST = Path("build/signoff/cp/netlists/cp.spice")
PAIRS = [("up_out_gate", "up_dum_gate"), ("dn_out_gate", "dn_dum_gate")]
LIKE = [("up_out_gate", "dn_out_gate"), ("up_dum_gate", "dn_dum_gate")]


def capacitances(path):
    """Total wire capacitance of each net and the coupling of each net pair, in F."""
    total = defaultdict(float)
    coupling = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
                continue
            first, second, value = fields[1], fields[2], float(fields[3])
            total[first] += value
            total[second] += value
            coupling[frozenset((first, second))] += value
    return total, coupling


def main():
    if not NETLIST.is_file():
        print(f"wires: no extracted netlist at {NETLIST}; run signoff on signoff/cp.toml first", file=sys.stderr)
        return 1
    print(f"wires: reading {NETLIST}")
    total, coupling = capacitances(NETLIST)
    missing = [net for pair in PAIRS for net in pair if net not in total]
    if missing:
        print(f"wires: no capacitance found on {', '.join(missing)}", file=sys.stderr)
        return 1

    print(f"{'line':<14}{'wire fF':>9}")
    for pair in PAIRS:
        for net in pair:
            print(f"{net:<14}{total[net] * 1e15:>9.2f}")
    print(f"{'pair':<28}{'coupling fF':>12}")
    for first, second in PAIRS:
        print(f"{first + ' / ' + second:<28}{coupling[frozenset((first, second))] * 1e15:>12.3f}")
    print(f"{'UP against DN':<28}{'difference fF':>14}")
    for up, dn in LIKE:
        print(f"{up + ' / ' + dn:<28}{(total[up] - total[dn]) * 1e15:>+14.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
