#!/usr/bin/env python3
# regtap_ctrl flow figures

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
DESIGN = "ihp-sg13g2/regtap_ctrl/base"


class FlowError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


def number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{label} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{label} is not finite: {text!r}")
    return value


def corner_slack(text, corner):
    # Take the worst setup and hold slack that the final hook wrote for one corner
    if not re.search(rf"(?m)^corner {re.escape(corner)}\s*$", text):
        raise FlowError(f"the report is not for corner {corner}")
    slack = {}
    for check in ("setup", "hold"):
        match = re.search(rf"(?m)^worst {check} slack (\S+)\s*$", text)
        if not match:
            raise FlowError(f"no worst {check} slack for corner {corner}")
        slack[check] = number(match.group(1), f"{check} slack at {corner}")

        # OpenSTA gives 1e30 where no path is constrained
        if abs(slack[check]) >= 1e29:
            raise FlowError(f"no constrained {check} path at corner {corner}")
    return slack


def worst_slack(reports):
    # Pick the least slack of each check over the corners
    if not reports:
        raise FlowError("no corner reports")
    slacks = {corner: corner_slack(text, corner) for corner, text in reports.items()}
    worst = {}
    for check in ("setup", "hold"):
        corner = min(slacks, key=lambda name: slacks[name][check])
        worst[check] = (slacks[corner][check], corner)
    return worst


def route_violations(drc_report, route_log):
    # Count the markers left after detailed routing, and hold them against the router's last count
    markers = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", route_log, re.MULTILINE)
    if "Complete detail routing" not in route_log or not counts:
        raise FlowError("the route log has no finished detailed routing")
    logged = int(number(counts[-1], "the route log's violation count"))
    return max(markers, logged)


def total_power(report, corner):
    # Read the Total row under the corner's heading in the report_power section, in watts
    # Timing paths earlier in the report carry the same heading.
    start = re.search(r"(?m)^\S+ report_power\s*$", report)
    if not start:
        raise FlowError("no report_power section")
    section = re.split(r"(?m)^=+\s*$", report[start.end():])[0]
    match = re.search(rf"(?m)^Corner: {re.escape(corner)}\s*$", section)
    if not match:
        raise FlowError(f"no power report for corner {corner}")
    section = section[match.end():]
    end = re.search(r"(?m)^Corner: ", section)
    if end:
        section = section[:end.start()]
    total = re.search(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", section)
    if not total:
        raise FlowError(f"no Total row in the power report for corner {corner}")
    return number(total.group(4), f"total power at {corner}")


def cell_figures(metrics_text):
    # Count the standard cells and their area without fill
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    figures = {}
    for name, key in (("cells", "finish__design__instance__count__stdcell"),
                      ("area_um2", "finish__design__instance__area__stdcell")):
        if key not in metrics:
            raise FlowError(f"no {key} in the final metrics")
        figures[name] = number(str(metrics[key]), key)
    return figures


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    corner_reports = {corner: read(reports / f"6_final_{corner}.rpt") for corner in CORNERS}
    worst = worst_slack(corner_reports)
    for check, (value, corner) in worst.items():
        print(f"flow: worst {check} slack {value:.4f} ns at {corner}", flush=True)

    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    power = total_power(read(reports / "6_finish.rpt"), POWER_CORNER)
    print(f"flow: power from the {POWER_CORNER} corner", flush=True)
    cells = cell_figures(read(logs / "6_report.json"))

    return {
        "setup_slack_ns": worst["setup"][0],
        "hold_slack_ns": worst["hold"][0],
        "route_violations": violations,
        "cells": cells["cells"],
        "area_um2": cells["area_um2"],
        "power_uw": power * 1e6,
    }


def run_flow(work):
    # Run the flow script, its output kept beside the figures
    log = work / "flow.log"
    print(f"flow: running flow/run.sh into {work}, log in {log.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["flow/run.sh", str(work)], stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"flow: CPU time {cpu / 60:.1f} min", flush=True)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow/run.sh exited with {result.returncode}")
    return cpu


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(run_dir).resolve()
    try:
        cpu = run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    values["cpu_s"] = cpu
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
