#!/usr/bin/env python3
"""Control logic through the stock OpenROAD flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "syncpump_ctrl"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
SEED = 1
CORES = 2
DERATES = {"early": 0.95, "late": 1.05}
STAGE = re.compile(r"^Running \S+, stage (\S+)|^\S*/synth\.sh \S*/(\w+)\.tcl ")
NEWS = re.compile(r"^Elapsed time|\[ERROR|^Error|^ERROR|make: \*\*\*")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def progress(line):
    """A short line for the console, or None."""
    stage = STAGE.search(line)
    if stage:
        return f"stage {stage[1] or stage[2]}"
    return line.rstrip() if NEWS.search(line) else None


def fail(text):
    say(f"FAILED, {text}")
    sys.exit(1)


# Report parsing

def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def corner_slacks(text):
    """{(corner, check): slack in ns} from the lines 'CORNER setup|hold SLACK'."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = re.fullmatch(rf"\s*(\w+) +(setup|hold) +({NUMBER})\s*", line)
        if not parts:
            raise ReportError(f"line {number} is not 'corner check slack': {line[:80]!r}")
        slack = float(parts[3])
        # An unconstrained check reads as a slack of about 1e30.
        if abs(slack) >= 1e6:
            raise ReportError(f"line {number} has no constrained path: {line[:80]!r}")
        found[parts[1], parts[2]] = slack
    return found


def worst(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slacks[corner, check] for corner in corners)


def metrics(text, name="metrics"):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{name} is not JSON: {error}") from None
    if not isinstance(values, dict):
        raise ReportError(f"{name} holds no table of metrics")
    return values


def metric(values, key):
    value = values.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"no number for metric {key}")
    return value


def violations(route):
    """Detailed-route DRC violations and nets that break the antenna rule after the last repair."""
    counts = [metric(route, "detailedroute__route__drc_errors"), metric(route, "detailedroute__antenna__violating__nets")]
    if any(count < 0 or count != int(count) for count in counts):
        raise ReportError(f"violation counts {counts} are not counts")
    return int(sum(counts))


def agree(slack, flow_slack, name):
    """Fail unless a corner's worst slack matches the flow's own metric of the session, to 1 ps."""
    if abs(slack - flow_slack) > 1e-3:
        raise ReportError(f"{name} is {slack} ns by corner but {flow_slack} ns in the flow's metrics")
    return slack


def derated(sdc):
    """Fail unless the SDC that the final report read has the early and late derates."""
    for side, factor in DERATES.items():
        values = [float(value) for value in re.findall(rf"(?m)^set_timing_derate\s+-{side}\s+({NUMBER})\s*$", sdc)]
        if not values or abs(values[-1] - factor) > 1e-9:
            raise ReportError(f"the final SDC has no set_timing_derate -{side} {factor}")


# Flow run

def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = (Path(base) if base else ROOT / "build" / "flow").resolve() / "orfs"
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    if folder.is_relative_to(flow_home) or (folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build")):
        fail(f"the work folder {folder} must lie outside $FLOW_HOME and the source tree")
    return folder


def tools():
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        fail("FLOW_HOME does not name the OpenROAD flow's folder")
    found = {tool: shutil.which(tool) for tool in TOOLS}
    missing = [tool for tool, path in found.items() if not path]
    if missing:
        fail(f"missing tool {', '.join(missing)}")
    return found


def run_flow(work, found):
    flow_home = Path(os.environ["FLOW_HOME"])
    command = [found["make"], "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"OR_SEED={SEED}", f"OPENROAD_EXE={found['openroad']}",
               f"YOSYS_EXE={found['yosys']}", "finish"]
    # Keep TMPDIR short, because Yosys's abc hangs on a long one.
    environment = os.environ | {"TMPDIR": "/tmp"}
    log = work / "flow.log"
    say(f"running ORFS in {work}, full log in {log}")
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=work, env=environment, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            stream.write(line)
            news = progress(line)
            if news:
                say(news)
        code = process.wait()
    if code:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        for line in tail:
            say(f"| {line}")
        fail(f"make exited with {code}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(work):
    variant = Path(PLATFORM) / DESIGN / "base"
    reports, logs, results = (work / kind / variant for kind in ("reports", "logs", "results"))
    derated(read_text(results / "6_1_fill.sdc"))
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    for corner in CORNERS:
        say(f"{corner} corner: setup {slacks.get((corner, 'setup'))} ns, hold {slacks.get((corner, 'hold'))} ns")
    final = metrics(read_text(logs / "6_report.json"), "6_report.json")
    route = metrics(read_text(logs / "5_2_route.json"), "5_2_route.json")
    return {"setup_slack_ns": agree(worst(slacks, "setup"), metric(final, "finish__timing__setup__ws"), "setup slack"),
            "hold_slack_ns": agree(worst(slacks, "hold"), metric(final, "finish__timing__hold__ws"), "hold slack"),
            "violations": violations(route)}


def main():
    found = tools()

    # Start from an empty work folder
    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the flow
    cpu = run_flow(work, found)

    # Read the figures
    try:
        values = figures(work)
    except ReportError as error:
        fail(str(error))
    say("violations count detailed-route DRC errors and antenna-violating nets")

    # Print the figures
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
