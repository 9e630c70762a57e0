#!/usr/bin/env python3
"""Run the stock ORFS flow on the sinc3 decimator, then time and check the routed design."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
# Under signoff every run has a folder of its own, so two runs never share one.
WORK = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
CORES = 2
FLOW_MINUTES = 45

# Slow with maximum RC, fast with minimum RC
CORNERS = {"slow": "max", "fast": "min"}
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

TIMING_TCL = """\
read_db {odb}
foreach lib {{{libs}}} {{
    read_liberty $lib
}}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}

check_setup -verbose > {report}
report_worst_slack -max -digits 4 >> {report}
report_worst_slack -min -digits 4 >> {report}
report_checks -path_delay max -format full_clock_expanded -digits 4 >> {report}
report_checks -path_delay min -format full_clock_expanded -digits 4 >> {report}
"""


class FlowError(Exception):
    pass


def read_slacks(text):
    """Worst setup and hold slack (ns) from a timing report written by TIMING_TCL."""
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"timing report: {line.strip()}")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"timing report: {len(found)} lines of worst {kind} slack, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"timing report: worst {kind} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"timing report: worst {kind} slack is {found[0]}, so no path was timed")
        slacks.append(value)
    return tuple(slacks)


def worst_slack(text):
    return min(read_slacks(text))


def count_violations(report, log):
    """Detailed-route violations in the DRC report, checked against the router's own last count."""
    entries = 0
    for line in report.splitlines():
        if line.startswith("violation type: "):
            entries += 1
        elif not (line.startswith(("\t", " ")) and entries) and line.strip():
            raise FlowError(f"route DRC report: unexpected line {line!r}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log: no violation count from the detailed router")
    if int(counts[-1]) != entries:
        raise FlowError(f"route DRC report lists {entries} violations, the router counted {counts[-1]}")
    return entries


def read_area(log):
    """Standard-cell area (um2, fill excluded) from the final report's log.

    The flow's design area line is checked against its own table of cell
    types, total less fill.
    """
    found = re.findall(r"^Design area (\S+) um\^2 \S+% utilization\.$", log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"final report: {len(found)} lines of design area, not one")
    table = {}
    for kind in ("Fill cell", "Total"):
        rows = re.findall(rf"^  {kind} +\d+ +(\S+)$", log, re.MULTILINE)
        if len(rows) != 1:
            raise FlowError(f"final report: {len(rows)} rows of {kind.lower()} in the cell type table, not one")
        table[kind] = rows[0]
    try:
        area, total, fill = float(found[0]), float(table["Total"]), float(table["Fill cell"])
    except ValueError:
        raise FlowError(f"final report: design area {found[0]!r} or the cell table is not a number") from None
    if not math.isfinite(area) or area <= 0:
        raise FlowError(f"final report: design area is {found[0]}")
    # The area line is rounded to whole um2.
    if abs(area - (total - fill)) > 1:
        raise FlowError(f"final report: design area {found[0]} um2, but the cell table gives "
                        f"{total - fill:.2f} um2 without fill")
    return area


def run(command, log, cwd, minutes):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} took over {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def make_command(flow_home, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]


def flow_variables(flow_home, names):
    output = subprocess.run(make_command(flow_home, *[f"print-{name}" for name in names]),
                            cwd=WORK, capture_output=True, text=True)
    if output.returncode != 0:
        raise FlowError(f"make could not print the flow's variables: {output.stderr.strip()}")
    found = {name: value.strip() for name, value in re.findall(r"^(\w+): (.*)$", output.stdout, re.MULTILINE)}
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return found


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def main():
    if "FLOW_HOME" not in os.environ or "PDK_ROOT" not in os.environ:
        raise FlowError("FLOW_HOME and PDK_ROOT must both be set")
    flow_home = Path(os.environ["FLOW_HOME"])
    pdk_root = Path(os.environ["PDK_ROOT"])
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Fresh run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(make_command(flow_home, "finish"), WORK / "flow.log", WORK, FLOW_MINUTES)

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(flow_home, names)
    results, reports, logs = (Path(variables[name]) for name in names[:3])

    # Sign-off timing, one corner at a time
    timing = WORK / "timing"
    timing.mkdir()
    slacks = {}
    for corner, rc in CORNERS.items():
        rules = pdk_root / RCX_RULES.format(rc)
        report = timing / f"{corner}.rpt"
        script = timing / f"{corner}.tcl"
        script.write_text(TIMING_TCL.format(
            odb=results / "6_final.odb", libs=variables[f"{corner.upper()}_LIB_FILES"], sdc=SDC,
            rules=rules, spef=timing / f"{corner}.spef", report=report))
        run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(script)],
            timing / f"{corner}.log", timing, 10)
        slacks[corner] = worst_slack(read(report))

    violations = count_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    area = read_area(read(logs / "6_report.log"))

    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow/run.py: {error}")
