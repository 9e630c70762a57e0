import os
import subprocess
import sys
from pathlib import Path

import pytest
from scripts import load

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

flow_run = load("flow_run", "flow/run.py")
FlowError = flow_run.FlowError

# Router log lines around the iteration that wrote flow_route_drc.rpt
ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 181.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 19 violations.
[INFO DRT-0199]   Number of violations = 19.
[INFO DRT-0198] Complete detail routing.
"""


def case(name):
    return (CASES / name).read_text()


def slack_text(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


# Timing reports

def test_slow_report_read_exactly():
    text = case("flow_timing_slow.rpt")
    assert flow_run.read_slacks(text) == (10.9196, 0.3479)
    assert flow_run.worst_slack(text) == 0.3479


def test_negative_slack_keeps_its_sign():
    text = case("flow_timing_slow.rpt").replace("worst slack max 10.9196", "worst slack max -1.2500")
    assert flow_run.read_slacks(text) == (-1.25, 0.3479)
    assert flow_run.worst_slack(text) == -1.25


@pytest.mark.parametrize("setup, hold, worst", [
    ("-0.5000", "0.2000", -0.5),
    ("0.2000", "-0.5000", -0.5),
    ("3.0000", "0.1000", 0.1),
    ("0.1000", "3.0000", 0.1),
])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert flow_run.worst_slack(slack_text(setup, hold)) == worst


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("worst slack max 10.9196\n", ""),
    lambda text: text.replace("worst slack min 0.3479\n", ""),
    lambda text: text + "worst slack min 0.3479\n",
    lambda text: text.replace("max 10.9196", "max INF"),
    lambda text: text.replace("min 0.3479", "min 0.34.79"),
    lambda text: text.replace("max 10.9196", "max 10.9196 ns"),
    lambda text: "Warning: There are 1 input ports missing set_input_delay.\n  bs\n" + text,
], ids=["empty", "no_setup", "no_hold", "two_holds", "infinite", "garbled_number", "trailing_unit",
        "unconstrained"])
def test_bad_timing_report_fails(edit):
    with pytest.raises(FlowError):
        flow_run.read_slacks(edit(case("flow_timing_slow.rpt")))


# Route DRC report

def test_drc_report_counted():
    assert flow_run.count_violations(case("flow_route_drc.rpt"), ROUTE_LOG) == 19


def test_clean_route():
    log = ROUTE_LOG.replace("= 19.", "= 0.")
    assert flow_run.count_violations("", log) == 0


@pytest.mark.parametrize("report, log", [
    ("", ROUTE_LOG),
    (case("flow_route_drc.rpt"), ROUTE_LOG.replace("= 19.", "= 0.")),
    (case("flow_route_drc.rpt"), ""),
    ("\tsrcs: net:_0625_ net:_0686_\n", ROUTE_LOG.replace("= 19.", "= 0.")),
    ("DRC report truncated\n" + case("flow_route_drc.rpt"), ROUTE_LOG),
], ids=["report_empty", "log_says_clean", "no_router_count", "no_entry", "garbled"])
def test_bad_drc_report_fails(report, log):
    with pytest.raises(FlowError):
        flow_run.count_violations(report, log)


# Area from the final report

def test_area_read_exactly():
    assert flow_run.read_area(case("flow_final_report.log")) == 14350


def test_area_within_rounding_of_the_table():
    text = case("flow_final_report.log").replace("Design area 14350 um^2", "Design area 14351 um^2")
    assert flow_run.read_area(text) == 14351


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text.replace("Design area 14350 um^2 45% utilization.\n", ""),
    lambda text: text + "Design area 14350 um^2 45% utilization.\n",
    lambda text: text.replace("Design area 14350", "Design area 1435O"),
    lambda text: text.replace("Design area 14350", "Design area 0"),
    lambda text: text.replace("Design area 14350", "Design area 31799"),
    lambda text: text.replace("Design area 14350", "Design area 28700"),
    lambda text: text.replace("  Fill cell                              3076   17449.24\n", ""),
    lambda text: text.replace("   31799.25", "   3l799.25"),
], ids=["empty", "no_area", "two_areas", "garbled_area", "zero_area", "fill_counted", "doubled",
        "no_fill_row", "garbled_total"])
def test_bad_area_fails(edit):
    with pytest.raises(FlowError):
        flow_run.read_area(edit(case("flow_final_report.log")))


# Work folder

def test_work_folder_follows_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert load("flow_run_signoff", "flow/run.py").WORK == tmp_path / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert load("flow_run_make", "flow/run.py").WORK == ROOT / "build" / "flow"


# Missing inputs

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow_run.read(tmp_path / "6_finish.rpt")


def test_script_fails_without_flow_home():
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env, cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "slack_" not in result.stdout
    assert "area_" not in result.stdout
