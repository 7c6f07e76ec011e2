"""Report reading of the flow bench"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLOW = (CASES / "flow_slow.rpt").read_text()
FAST = (CASES / "flow_fast.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
FINISH = (CASES / "flow_finish.rpt").read_text()
METRICS = (CASES / "flow_metrics.json").read_text()


def with_slack(text, setup, hold):
    lines = text.splitlines()
    lines[1] = f"worst setup slack {setup}"
    lines[2] = f"worst hold slack {hold}"
    return "\n".join(lines) + "\n"


def work_folder(tmp_path):
    # Lay the case files out as the flow writes them
    reports = tmp_path / "reports" / flow.DESIGN
    logs = tmp_path / "logs" / flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_final_slow.rpt").write_text(SLOW)
    (reports / "6_final_fast.rpt").write_text(FAST)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_finish.rpt").write_text(FINISH)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (logs / "6_report.json").write_text(METRICS)
    return tmp_path


def test_corner_slack_known_answer():
    print("reading the slow corner's report")
    assert flow.corner_slack(SLOW, "slow") == {"setup": pytest.approx(19.4944), "hold": pytest.approx(0.3319)}


def test_negative_slack_stays_negative():
    print("reading a slack of -0.25 ns")
    slack = flow.corner_slack(with_slack(SLOW, "-0.2500", "0.3319"), "slow")
    assert slack["setup"] == pytest.approx(-0.25)
    worst = flow.worst_slack({"slow": with_slack(SLOW, "-0.2500", "0.3319"), "fast": FAST})
    assert worst["setup"] == (pytest.approx(-0.25), "slow")


def test_worst_corner_in_both_orders():
    print("picking the worst corner with setup worst at slow and hold worst at fast")
    worst = flow.worst_slack({"slow": SLOW, "fast": FAST})
    assert worst["setup"] == (pytest.approx(19.4944), "slow")
    assert worst["hold"] == (pytest.approx(0.1117), "fast")

    print("the same with the corners' values exchanged")
    slow = with_slack(SLOW, "19.7982", "0.1117")
    fast = with_slack(FAST, "19.4944", "0.3319")
    worst = flow.worst_slack({"fast": fast, "slow": slow})
    assert worst["setup"] == (pytest.approx(19.4944), "fast")
    assert worst["hold"] == (pytest.approx(0.1117), "slow")


def test_setup_and_hold_not_swapped():
    print("telling setup from hold")
    worst = flow.worst_slack({"slow": with_slack(SLOW, "7.5", "0.4"), "fast": with_slack(FAST, "9.0", "0.2")})
    assert worst["setup"][0] == pytest.approx(7.5)
    assert worst["hold"][0] == pytest.approx(0.2)


@pytest.mark.parametrize("text, corner", [
    (with_slack(SLOW, "19.4944", "0.3l19"), "slow"),
    (with_slack(SLOW, "nan", "0.3319"), "slow"),
    (with_slack(SLOW, "1e+30", "0.3319"), "slow"),
    (SLOW.replace("worst hold slack", "hold slack"), "slow"),
    (SLOW, "fast"),
    ("", "slow"),
])
def test_garbled_or_wrong_slack_report_fails(text, corner):
    print(f"rejecting a bad report for {corner}")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text, corner)


def test_route_violations_take_the_last_count():
    print("reading the router's last count")
    assert flow.route_violations("", ROUTE_LOG) == 0
    assert flow.route_violations("", ROUTE_LOG.replace("violations = 0.", "violations = 3.")) == 3


def test_route_markers_count_in_the_report():
    print("counting the markers of the DRC report")
    assert flow.route_violations(DRC, ROUTE_LOG) == 2


@pytest.mark.parametrize("log", [
    ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.", ""),
    ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = x."),
    "",
])
def test_unfinished_or_garbled_route_log_fails(log):
    print("rejecting a bad route log")
    with pytest.raises(flow.FlowError):
        flow.route_violations("", log)


def test_power_of_the_fast_corner():
    print("reading the fast corner's total power")
    assert flow.total_power(FINISH, "fast") == pytest.approx(8.67e-06)
    assert flow.total_power(FINISH, "slow") == pytest.approx(5.96e-06)


def test_power_skips_timing_paths_of_the_corner():
    print("skipping the fast corner's timing path ahead of the power section")
    assert FINISH.index("Corner: fast") < FINISH.index("finish report_power")
    assert flow.total_power(FINISH, "fast") == pytest.approx(8.67e-06)


@pytest.mark.parametrize("report", [
    FINISH[:FINISH.rindex("Corner: fast")],
    FINISH.replace("finish report_power", "finish power"),
    FINISH.replace("8.67e-06", "8.67e-O6"),
])
def test_missing_or_garbled_power_fails(report):
    print("rejecting a bad power report")
    with pytest.raises(flow.FlowError):
        flow.total_power(report, "fast")


def test_cells_and_area():
    print("reading the cell count and area without fill")
    assert flow.cell_figures(METRICS) == {"cells": 518, "area_um2": pytest.approx(8072.27)}


@pytest.mark.parametrize("text", ["{", '{"finish__design__instance__count__stdcell": 518}'])
def test_bad_metrics_fail(text):
    print("rejecting bad metrics")
    with pytest.raises(flow.FlowError):
        flow.cell_figures(text)


def test_figures_from_a_work_folder(tmp_path):
    print("reading every figure from a laid-out work folder")
    values = flow.figures(work_folder(tmp_path))
    assert values == {
        "setup_slack_ns": pytest.approx(19.4944),
        "hold_slack_ns": pytest.approx(0.1117),
        "route_violations": 0,
        "cells": 518,
        "area_um2": pytest.approx(8072.27),
        "power_uw": pytest.approx(8.67),
    }


@pytest.mark.parametrize("missing", ["reports/{}/6_final_fast.rpt", "reports/{}/5_route_drc.rpt",
                                     "reports/{}/6_finish.rpt", "logs/{}/6_report.json"])
def test_missing_report_fails(tmp_path, missing):
    print(f"removing {missing.format('...')}")
    work = work_folder(tmp_path)
    (work / missing.format(flow.DESIGN)).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_failing_flow_script_fails(tmp_path, monkeypatch):
    print("running a flow script that exits 1")
    script = tmp_path / "flow" / "run.sh"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\necho stopped\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.run_flow(tmp_path)


def test_bench_without_run_folder_exits_nonzero(monkeypatch):
    print("running the bench without SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() != 0
