"""Count reading of the logic bench, and its testbenches against planted bugs"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

FAULT = ROOT / "tests" / "faults" / "calibration_average_low.patch"
UNRESET = ROOT / "tests" / "cases" / "logic_unreset_cal_sat.patch"


def patched_tree(tmp_path, patch):
    # Copy the RTL and testbenches and apply a planted bug to the copy
    tree = tmp_path / "tree"
    for folder in ("rtl", "sim"):
        shutil.copytree(ROOT / folder, tree / folder)
    if patch is not None:
        print(f"applying {patch.name}")
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    return tree


def test_counts_known_answer():
    text = "trim sweep: 0 failures\nFAIL restart at 5 ns: trim 3\nfailures = 17\n"
    assert logic.read_count(text, "failures") == 17
    assert logic.read_count("  unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "trim sweep: 0 failures\n", "unknown_outputs = 0\n", "failures_seen = 2\n"])
def test_missing_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("text", ["failures = 1.5\n", "failures = x\n", "failures = -3\n", "failures =\n",
                                  "failures = 4 checks\n"])
def test_garbled_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("text", ["failures = 0\nfailures = 3\n", "failures = 3\nfailures = 0\n"])
def test_repeated_count_fails_in_either_order(text):
    with pytest.raises(logic.BenchError):
        logic.read_count(text, "failures")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() != 0


def test_unset_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0


def test_compile_error_fails(tmp_path):
    tree = patched_tree(tmp_path, None)
    (tree / "rtl" / "regtap_ctrl.sv").write_text("module regtap_ctrl (\n")
    with pytest.raises(logic.BenchError):
        logic.run_testbench(tree, "logic_bench", "failures", tmp_path)


def test_clean_rtl_passes(tmp_path, monkeypatch, capsys):
    assert not logic.missing_tools(), "iverilog and vvp must be installed"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert logic.main() == 0
    printed = capsys.readouterr().out
    assert logic.read_count(printed, "failures") == 0
    assert logic.read_count(printed, "unknown_outputs") == 0


def test_bench_catches_average_fault(tmp_path):
    assert not logic.missing_tools(), "iverilog and vvp must be installed"
    tree = patched_tree(tmp_path, FAULT)
    failures = logic.run_testbench(tree, "logic_bench", "failures", tmp_path)
    print(f"failures with {FAULT.name}: {failures}")
    assert failures > 0


def test_reset_test_catches_unreset_output(tmp_path):
    assert not logic.missing_tools(), "iverilog and vvp must be installed"
    tree = patched_tree(tmp_path, UNRESET)
    unknown = logic.run_testbench(tree, "logic_reset", "unknown_outputs", tmp_path)
    print(f"unknown outputs with {UNRESET.name}: {unknown}")
    assert unknown > 0
