"""Sign-off cost per bench from a report folder"""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "signoff_cost.py"
spec = importlib.util.spec_from_file_location("signoff_cost", SCRIPT)
signoff_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signoff_cost)


def make_run(folder, start, end, log=True, name="run.log"):
    folder.mkdir(parents=True)
    command = folder / f"{name}.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    if log:
        path = folder / name
        path.write_text("done\n")
        os.utime(path, (end, end))


@pytest.fixture
def report(tmp_path):
    folder = tmp_path / "regtap"
    make_run(folder / "spec" / "dnl" / "typical", 1000, 1030)
    make_run(folder / "spec" / "dnl" / "slow_cold", 1000, 1090)
    make_run(folder / "spec" / "loop" / "typical", 500, 506)
    make_run(folder / "spec" / "corner_script" / "slow_cold_sample_1", 0, 12, name="command.log")
    make_run(folder / "faults" / "slip", 0, 400)
    make_run(folder / "faults" / "slip" / "run" / "spec" / "dnl" / "typical", 100, 160)
    checks = {"drc": {"status": "pass", "seconds": 30.0},
              "lvs": {"status": "n/a", "seconds": 0.0},
              "spec": {"status": "pass", "seconds": 999.0}}
    (folder / "report.json").write_text(json.dumps({"checks": checks}))
    return folder


def test_sums_each_bench_and_fault(report):
    print("summing a report with two dnl runs, a loop run, a fault and DRC")
    totals = signoff_cost.cost(report)
    assert totals["dnl"] == [2, pytest.approx(120.0)]
    assert totals["loop"] == [1, pytest.approx(6.0)]
    assert totals["fault slip"] == [1, pytest.approx(60.0)]
    assert totals["corner_script"] == [1, pytest.approx(12.0)]
    assert totals["drc check"] == [1, pytest.approx(30.0)]
    assert "lvs check" not in totals and "spec check" not in totals


def test_table_total(report):
    text, grand = signoff_cost.table([report])
    assert grand == pytest.approx(228.0)
    assert "     - 3.8" in text.splitlines()[-1]


def test_missing_log_fails(report):
    make_run(report / "spec" / "noise" / "typical", 10, 20, log=False)
    with pytest.raises(ValueError, match="no run.log"):
        signoff_cost.cost(report)


def test_log_older_than_command_fails(report):
    make_run(report / "spec" / "noise" / "typical", 50, 20)
    with pytest.raises(ValueError, match="older"):
        signoff_cost.cost(report)


def test_garbled_report_fails(report):
    (report / "report.json").write_text("{not json")
    with pytest.raises(ValueError, match="cannot be read"):
        signoff_cost.cost(report)


def test_empty_folder_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no bench run" in done.stderr
