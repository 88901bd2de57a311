"""Flow report parsing on report snippets with known answers."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def slacks(name):
    return flow_run.corner_slacks(flow_run.read_text(CASES / name))


def route(name):
    return flow_run.metrics(flow_run.read_text(CASES / name), name)


def test_worst_slack_when_the_slow_corner_comes_first():
    found = slacks("slow_worse.rpt")
    assert flow_run.worst(found, "setup") == pytest.approx(4.3317)
    assert flow_run.worst(found, "hold") == pytest.approx(0.1503)


def test_worst_slack_when_the_fast_corner_comes_first():
    found = slacks("fast_worse.rpt")
    assert flow_run.worst(found, "setup") == pytest.approx(-0.125)
    assert flow_run.worst(found, "hold") == pytest.approx(0.08)


def test_a_missing_corner_fails():
    with pytest.raises(flow_run.ReportError, match="fast"):
        flow_run.worst(slacks("one_corner.rpt"), "setup")


@pytest.mark.parametrize("name", ["garbled.rpt", "unconstrained.rpt"])
def test_an_unreadable_slack_fails(name):
    with pytest.raises(flow_run.ReportError, match="line 2|line 1"):
        slacks(name)


def test_a_missing_report_fails():
    with pytest.raises(flow_run.ReportError, match="can't read"):
        flow_run.read_text(CASES / "absent.rpt")


def test_violations_add_drc_and_antenna_counts():
    assert flow_run.violations(route("route.json")) == 3


def test_a_missing_antenna_count_fails():
    with pytest.raises(flow_run.ReportError, match="antenna"):
        flow_run.violations(route("route_no_antenna.json"))


def test_garbled_metrics_fail():
    with pytest.raises(flow_run.ReportError, match="not JSON"):
        route("route_garbled.json")


def test_derates_are_found_and_a_missing_one_fails():
    flow_run.derated(flow_run.read_text(CASES / "derated.sdc"))
    with pytest.raises(flow_run.ReportError, match="-early"):
        flow_run.derated(flow_run.read_text(CASES / "late_only.sdc"))


def test_corner_slack_must_agree_with_the_flow_metric():
    assert flow_run.agree(4.3317, 4.33172, "setup slack") == 4.3317
    with pytest.raises(flow_run.ReportError, match="setup slack"):
        flow_run.agree(4.3317, 4.1, "setup slack")


def test_figures_of_a_whole_run_folder(tmp_path):
    variant = Path(flow_run.PLATFORM) / flow_run.DESIGN / "base"
    for kind in ("reports", "logs", "results"):
        (tmp_path / kind / variant).mkdir(parents=True)
    shutil.copy(CASES / "fast_worse.rpt", tmp_path / "reports" / variant / "6_corner_slack.rpt")
    shutil.copy(CASES / "route.json", tmp_path / "logs" / variant / "5_2_route.json")
    shutil.copy(CASES / "derated.sdc", tmp_path / "results" / variant / "6_1_fill.sdc")
    final = '{"finish__timing__setup__ws": -0.125, "finish__timing__hold__ws": 0.08}'
    (tmp_path / "logs" / variant / "6_report.json").write_text(final)
    assert flow_run.figures(tmp_path) == {"setup_slack_ns": pytest.approx(-0.125), "hold_slack_ns": pytest.approx(0.08),
                                          "violations": 3}


@pytest.mark.parametrize("line, shown", [
    ("Running cts.tcl, stage 4_1_cts\n", "stage 4_1_cts"),
    ("/opt/orfs/flow/scripts/synth.sh /opt/orfs/flow/scripts/synth.tcl /run/logs/1_2_yosys.log\n", "stage synth"),
    ("[ERROR GRT-0116] Global routing finished with congestion.\n", "[ERROR GRT-0116] Global routing finished with congestion."),
    ("[INFO GPL-0002] DBU: 1000\n", None),
])
def test_progress_keeps_stages_and_errors(line, shown):
    assert flow_run.progress(line) == shown
