#!/usr/bin/env python3
"""Stimulus of the function and skew benches."""

import argparse
import sys

NS = 1e-9
PS = 1e-12
EDGE = 0.1 * NS
CLOCK_PERIOD = 50 * NS
CLOCK_FIRST_RISE = 25 * NS
# The logic drops hold on its seventh clock edge after en rises (two synchroniser stages,
# active, then four clocks of wait), and raises it on the third after en falls.
WAKE_EDGES = 7
SLEEP_EDGES = 3
# End of the fine step after an input edge. At ss_cold UP and DN switch until about 5.4 ns after
# the input edge, and the pump carries current for about 0.6 ns more.
FINE_AFTER = 8 * NS


class Timeline:
    """REF and FB edge times, and the en steps of the control logic."""

    def __init__(self, start):
        self.ref = [start]
        self.fb = [start + 50 * NS]
        self.en = []
        self.edge_mode = []

    def run(self, half_period, skews):
        """Add one REF edge per skew, each paired with an FB edge that follows it by the skew."""
        for skew in skews:
            self.ref.append(self.ref[-1] + half_period)
            self.fb.append(self.ref[-1] + skew)

    def run_duty(self, period, duty, skew, periods):
        """Add whole periods of a REF at the given duty, each FB rise following a REF rise by the skew.

        FB keeps 50% duty. The next REF edge must be a rise, so the edge count must be even.
        """
        if len(self.ref) % 2:
            raise SystemExit("stimulus: a duty run must start with a REF rise")
        for _ in range(periods):
            rise = self.ref[-1] + period - duty * period if len(self.ref) > 1 else self.ref[-1] + period
            self.ref += [rise, rise + duty * period]
            self.fb += [rise + skew, rise + skew + period / 2]

    def align(self, half_period, skew, clock_lead):
        """Add one pair, its REF edge stretched so that a clock edge comes clock_lead before it."""
        earliest = self.ref[-1] + half_period + clock_lead - CLOCK_FIRST_RISE
        edge = CLOCK_FIRST_RISE + CLOCK_PERIOD * -int(-earliest // CLOCK_PERIOD)
        self.ref.append(edge - clock_lead + 0.0)
        self.fb.append(self.ref[-1] + skew)

    def slip_fb(self):
        """Drop the last FB edge, so that FB runs in antiphase from here on."""
        self.fb.pop()

    def clock_edge_inside(self, after):
        """The first pair after a time that holds a clock edge at least 3 ns from both of its edges."""
        for ref, fb in zip(self.ref, self.fb):
            first, second = sorted((ref, fb))
            if first < after:
                continue
            edge = CLOCK_FIRST_RISE + CLOCK_PERIOD * int((first - CLOCK_FIRST_RISE) / CLOCK_PERIOD + 1)
            if edge - first >= 3 * NS and second - edge >= 3 * NS:
                return edge
        raise SystemExit(f"stimulus: no pair after {after / NS:.0f} ns holds a clock edge")

    def wake(self, hold_edge):
        self.en.append((hold_edge - (WAKE_EDGES - 0.5) * CLOCK_PERIOD, 1))

    def sleep_between_pairs(self, after):
        """Fall of en so that hold rises halfway between two pairs."""
        pairs = sorted(zip(self.ref, self.fb))
        for (ref, fb), (next_ref, next_fb) in zip(pairs, pairs[1:]):
            if min(ref, fb) >= after:
                earliest, latest = max(ref, fb) + 5 * NS, min(next_ref, next_fb) - 5 * NS
                edge = CLOCK_FIRST_RISE + CLOCK_PERIOD * int((earliest - CLOCK_FIRST_RISE) / CLOCK_PERIOD + 1)
                if edge > latest:
                    continue
                self.en.append((edge - (SLEEP_EDGES - 0.5) * CLOCK_PERIOD, 0))
                return edge
        raise SystemExit(f"stimulus: no gap after {after / NS:.0f} ns for a sleep")


def build():
    line = Timeline(100 * NS)

    # 2 MHz, REF leading 50 ns, through standby and wake
    line.run(250 * NS, [50 * NS] * 10)
    line.wake(line.clock_edge_inside(2200 * NS))
    line.run(250 * NS, [50 * NS] * 8)

    # 2 MHz, FB leading 50 ns, then FB 5 % slow
    line.run(250 * NS, [-50 * NS] * 8)
    line.run(250 * NS, [20 * NS + 12.5 * NS * step for step in range(8)])

    # 1 MHz leads and 4 MHz lags of 20 ns
    line.run(500 * NS, [-20 * NS] * 4)
    line.run(125 * NS, [-20 * NS] * 8)

    # sleep and wake inside an FB-leading pair at 4 MHz
    last = line.ref[-1]
    line.run(125 * NS, [-20 * NS] * 6)
    asleep = line.sleep_between_pairs(last - 20 * NS)
    line.align(125 * NS, -20 * NS, 10 * NS)
    line.run(125 * NS, [-20 * NS] * 4)
    line.wake(line.clock_edge_inside(asleep + 1000 * NS))
    line.run(125 * NS, [-20 * NS] * 8)

    # sleep, select the rising-edge mode, and wake at 2 MHz with REF at 45% duty leading 50 ns
    last = line.ref[-1]
    line.run(125 * NS, [-20 * NS] * (2 + len(line.ref) % 2))
    asleep = line.sleep_between_pairs(last - 20 * NS)
    line.edge_mode.append((asleep + 200 * NS, 1))
    line.run_duty(500 * NS, 0.45, 50 * NS, 3)
    line.wake(line.clock_edge_inside(asleep + 1200 * NS))
    line.run_duty(500 * NS, 0.45, 50 * NS, 5)

    # sleep, slip FB into antiphase, and wake at 2 MHz with REF leading 20 ns
    last = line.ref[-1]
    line.run(250 * NS, [20 * NS])
    asleep = line.sleep_between_pairs(last - 20 * NS)
    line.edge_mode.append((asleep + 200 * NS, 0))
    line.slip_fb()
    line.align(250 * NS, 20 * NS, -10 * NS)
    line.run(250 * NS, [20 * NS] * 12)
    line.wake(line.clock_edge_inside(asleep + 3000 * NS))
    line.run(250 * NS, [20 * NS] * 8)
    return line


def ticks(name, node, centres, before=0.2 * NS, after=None, step=5 * PS):
    """A source whose corners hold the time step to 5 ps across each comparison."""
    after = FINE_AFTER if after is None else after
    points = ["0 0"]
    for centre in centres:
        count = int(round((before + after) / step))
        for index in range(count + 1):
            points.append(f"{(centre - before + index * step) / NS:.4f}n {index % 2}m")
    body = "\n".join("+ " + " ".join(points[index:index + 8]) for index in range(0, len(points), 8))
    return f"{name} {node} 0 pwl(\n{body} )\nr{name[1:]} {node} 0 1meg"


def pwl(name, node, steps):
    """A PWL source that steps to each (time, level) with 100 ps edges; level 1 is vdd."""
    points = ["0 0"]
    level = 0
    for time, new in steps:
        if new == level:
            continue
        points.append(f"{(time - EDGE / 2) / NS:.4f}n {'{vdd}' if level else 0}")
        points.append(f"{(time + EDGE / 2) / NS:.4f}n {'{vdd}' if new else 0}")
        level = new
    body = "\n".join("+ " + " ".join(points[index:index + 6]) for index in range(0, len(points), 6))
    return f"{name} {node} 0 pwl(\n{body} )"


def toggles(times):
    return [(time, index % 2 == 0) for index, time in enumerate(sorted(times))]


SKEW_FIRST_EDGE = 600 * NS
SKEW_HALF_PERIOD = 250 * NS
SKEWS = [0, 0, 0, 0, 50 * PS, 50 * PS, -50 * PS, -50 * PS]
SKEW_MEASURED = 2
"""Index of the first measured comparison; the ones before it settle the loop filter and the PFD."""


def skew_lines(title, ref, fb, measured, before, after):
    """Stimulus with a charge window from before to after around each measured REF edge."""
    stop = measured[-1] + after + 10 * NS
    return [
        f"* {title}, generated by benches/stimulus.py; edit that, not this",
        pwl("vref_src", "ref_src", toggles(ref)),
        pwl("vfb_src", "fb_src", toggles(fb)),
        ticks("vtick", "tick", sorted(measured[SKEW_MEASURED:])),
        f".param tstop={stop / NS:.0f}n",
    ] + [f".param t{index}={edge / NS:.0f}n\n.csparam t{index}={{t{index}}}" for index, edge in enumerate(measured)] + [
        f".param window_before={before / NS:.0f}n window_after={after / NS:.0f}n",
        ".csparam window_before={window_before}",
        ".csparam window_after={window_after}",
    ]


def skew_bench():
    """FB against a 2 MHz REF: settling comparisons, then rise and fall at 0, +50 ps and -50 ps."""
    ref = [SKEW_FIRST_EDGE + SKEW_HALF_PERIOD * index for index in range(len(SKEWS))]
    fb = [edge + skew for edge, skew in zip(ref, SKEWS)]
    return skew_lines("Skew bench stimulus", ref, fb, ref, 50 * NS, 200 * NS)


def skew_rising_bench():
    """The same skews on rising edges alone, one a period, for the rising-edge mode.

    Each skew stands on two successive rising edges, so that a PFD which divides its inputs by two
    gets it once on each phase of its dividers. FB's fall keeps the skew of its rise, so that a falling
    comparison which the mode should not make doubles the charge of its window.
    """
    rises = [SKEW_FIRST_EDGE + 2 * SKEW_HALF_PERIOD * index for index in range(len(SKEWS))]
    ref = sorted(rises + [rise + SKEW_HALF_PERIOD for rise in rises])
    fb = [edge + skew for edge, skew in zip(ref, [skew for skew in SKEWS for _ in range(2)])]
    return skew_lines("Rising-edge skew bench stimulus", ref, fb, rises, 50 * NS, 2 * SKEW_HALF_PERIOD - 50 * NS)


def function_bench():
    line = build()
    stop = max(line.ref[-1], line.fb[-1]) + 150 * NS
    print(f"stimulus: {len(line.ref)} REF and {len(line.fb)} FB edges, {len(line.en)} en steps, {stop / NS:.0f} ns", file=sys.stderr)
    return [
        "* Function bench stimulus, generated by benches/stimulus.py; edit that, not this",
        pwl("vref_src", "ref_src", toggles(line.ref)),
        pwl("vfb_src", "fb_src", toggles(line.fb)),
        pwl("ven_src", "en_src", line.en),
        pwl("vedge_mode_src", "edge_mode_src", line.edge_mode),
        f".param tstop={stop / NS:.0f}n",
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    benches = {"function": function_bench, "skew": skew_bench, "skew_rising": skew_rising_bench}
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("output")
    arguments = parser.parse_args()
    text = benches[arguments.bench]()
    with open(arguments.output, "w") as stream:
        stream.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
