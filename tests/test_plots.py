"""Readers of the datasheet curve script"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    path = folder / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_worst_is_largest_in_both_orders(tmp_path):
    print("worst DNL corner, slow_hot first and last")
    for order in (["slow_hot,0.089", "typical,0.044"], ["typical,0.044", "slow_hot,0.089"]):
        write_values(tmp_path, [f"boundary_dnl,{item.split(',')[0]},{item.split(',')[1]},LSB,schematic"
                                for item in order])
        rows = plots.read_values(tmp_path)
        assert plots.worst_where(rows, "boundary_dnl") == "slow_hot"


def test_worst_phase_margin_is_smallest(tmp_path):
    print("worst phase margin is the smallest, in both orders")
    for order in (("fast_hot cload=200p", 59.5, "typical cload=10p", 75.7),
                  ("typical cload=10p", 75.7, "fast_hot cload=200p", 59.5)):
        write_values(tmp_path, [f"phase_margin,{order[0]},{order[1]},deg,schematic",
                                f"phase_margin,{order[2]},{order[3]},deg,schematic"])
        rows = plots.read_values(tmp_path)
        assert plots.worst_where(rows, "phase_margin", largest=False) == "fast_hot cload=200p"


def test_negative_value_kept(tmp_path):
    print("a negative value keeps its sign")
    write_values(tmp_path, ["trim_half,typical,-0.25,mV,schematic", "trim_half,slow_cold,0.52,mV,schematic"])
    rows = plots.read_values(tmp_path)
    assert plots.worst_where(rows, "trim_half", largest=False) == "typical"
    assert rows["trim_half"][0][1] == -0.25


def test_run_folder_of_a_place(tmp_path):
    print("a place with parameters maps to its run folder")
    folder = tmp_path / "spec" / "loop" / "typical_cload_200p"
    folder.mkdir(parents=True)
    assert plots.run_folder(tmp_path, "loop", "typical cload=200p") == folder


def test_wrdata_columns(tmp_path):
    print("wrdata columns: scale, value, scale, value")
    path = tmp_path / "loop_gain.txt"
    path.write_text(" 1.0e+01  9.0e+01  1.0e+01 -9.5e+01\n 1.0e+06 -1.0e+01  1.0e+06 -1.2e+02\n")
    frequency, decibels, degrees = plots.read_columns(path, [0, 1, 3])
    assert frequency == [10.0, 1e6]
    assert decibels == [90.0, -10.0]
    assert degrees == [-95.0, -120.0]


def test_garbled_and_missing_inputs_fail(tmp_path):
    print("garbled or missing inputs stop the script")
    garbled = tmp_path / "noise_density.txt"
    garbled.write_text(" 1.0e+01  4.2e-06\n 1.1e+01  nan-ish\n")
    with pytest.raises(SystemExit):
        plots.read_columns(garbled, [0, 1])
    with pytest.raises(SystemExit):
        plots.read_columns(tmp_path / "absent.txt", [0, 1])
    with pytest.raises(SystemExit):
        plots.read_values(tmp_path / "no_run")
    write_values(tmp_path, ["boundary_dnl,typical,zero,LSB,schematic"])
    with pytest.raises(SystemExit):
        plots.read_values(tmp_path)
    write_values(tmp_path, ["boundary_dnl,typical,0.04,LSB,schematic"])
    with pytest.raises(SystemExit):
        plots.worst_where(plots.read_values(tmp_path), "inl")
