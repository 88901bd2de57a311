#!/usr/bin/env python3
"""Control logic benches."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "syncpump_ctrl.sv"
BENCHES = ROOT / "benches" / "logic"
SEEDS = (1, 2, 3, 4, 5)
CYCLES = 100000
TOOLS = ("verilator", "make", "c++", "iverilog", "vvp")


class BenchError(Exception):
    pass


def run(label, command, log, stream):
    """Run a tool into its log, echoing its lines when stream is set. Returns its output."""
    print(f"logic: {label}: {' '.join(map(str, command))}", flush=True)
    lines = []
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=log.parent)
        for line in process.stdout:
            handle.write(line)
            lines.append(line.rstrip("\n"))
            if stream:
                print(f"logic: {label}: {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        tail = "\n".join(f"logic: {label}: {line}" for line in lines[-20:])
        raise BenchError(f"{label} exited with code {process.returncode}, log in {log}\n{tail}")
    return "\n".join(lines)


def figure(label, name, text, log):
    """The number of the line 'name = N' in a tool's output."""
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{label} printed {len(found)} lines '{name} = N', not one, log in {log}")
    return int(found[0])


def model_bench(folder):
    objects = folder / "ctrl_obj"
    binary = objects / "ctrl_tb"
    run("verilator", ["verilator", "--binary", "--timing", "-j", "2", "--top-module", "ctrl_tb", "-Mdir", objects, "-o", "ctrl_tb",
                      RTL, BENCHES / "ctrl_tb.sv"], folder / "ctrl_build.log", stream=False)
    failures = 0
    for seed in SEEDS:
        label = f"seed {seed}"
        log = folder / f"ctrl_seed{seed}.log"
        text = run(label, [binary, f"+seed={seed}", f"+cycles={CYCLES}"], log, stream=True)
        failures += figure(label, "failures", text, log)
    return failures


def reset_bench(folder):
    image = folder / "reset_tb.vvp"
    run("iverilog", ["iverilog", "-g2012", "-o", image, RTL, BENCHES / "reset_tb.sv"], folder / "reset_build.log", stream=True)
    log = folder / "reset.log"
    text = run("reset", ["vvp", "-n", image], log, stream=True)
    return figure("reset", "reset_unknowns", text, log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"logic: missing from PATH: {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"logic: working in {folder}, {len(SEEDS)} seeds of {CYCLES} cycles", flush=True)

    # Run both benches before any figure is printed
    try:
        failures = model_bench(folder)
        unknowns = reset_bench(folder)
    except (BenchError, OSError) as problem:
        print(f"logic: failed: {problem}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
