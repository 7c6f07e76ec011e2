"""Electrical characteristics table"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_table.py"
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_table)

HEADER = "row,where,value,unit,netlist\n"


def table_of(tmp_path, lines, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return datasheet_table.table(rows, datasheet_table.read_values(path))


def cells_of(text):
    cells = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("* - "):
            cells.append(stripped[4:])
        elif stripped.startswith("- "):
            cells.append(stripped[2:])
        elif stripped == "-":
            cells.append("")
    return cells[7:]


def test_min_typ_max_in_both_orders(tmp_path):
    print("min, typ and max of one row, places in both orders")
    row = {"name": "boundary_dnl", "figure": "dnl.boundary_dnl_lsb", "max": 0.5, "unit": "LSB", "about": "DNL"}
    places = ["boundary_dnl,slow_hot,0.089,LSB,extracted", "boundary_dnl,typical,0.044,LSB,extracted",
              "boundary_dnl,fast_hot,-0.02,LSB,extracted"]
    for lines in (places, places[::-1]):
        cells = cells_of(table_of(tmp_path, lines, [row]))
        assert cells == ["DNL", "<= 0.5", "-0.02", "0.044", "0.089", "LSB", "extracted"]


def test_typical_leaves_out_samples(tmp_path):
    print("the typical value leaves out mismatch samples")
    row = {"name": "offset", "figure": "offset.offset_abs_mv", "max": 6, "unit": "mV", "about": "offset"}
    cells = cells_of(table_of(tmp_path, ["offset,typical sample 1,4.0,mV,schematic",
                                          "offset,typical,1.5,mV,schematic"], [row]))
    assert cells[2:5] == ["1.5", "1.5", "4"]


def test_limits_and_model_source(tmp_path):
    print("limit text and the model as source")
    assert datasheet_table.limit_text({"min": 2.7, "max": 2.9}) == "2.7 to 2.9"
    assert datasheet_table.limit_text({"min": 30}) == ">= 30"
    row = {"name": "model_agreement", "figure": "model.dnl_agreement_lsb", "max": 0.1, "about": "agreement"}
    cells = cells_of(table_of(tmp_path, ["model_agreement,typical,0.01,LSB,schematic"], [row]))
    assert cells[-1] == "model"


def test_row_without_figure_is_marked(tmp_path):
    print("a row with no figure is marked pending")
    row = {"name": "inl", "figure": "model.inl_lsb", "max": 1, "about": "INL", "stretch": True}
    cells = cells_of(table_of(tmp_path, [], [row]))
    assert cells[0] == "INL (stretch)" and cells[2] == "no figure" and cells[-1] == "pending"


def test_garbled_or_missing_values_fail(tmp_path):
    print("a garbled or missing values.csv stops the script")
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "boundary_dnl,typical,abc,LSB,schematic\n")
    with pytest.raises(SystemExit):
        datasheet_table.read_values(path)
    with pytest.raises(SystemExit):
        datasheet_table.read_values(tmp_path / "absent.csv")


def test_source_names_the_extracted_string(tmp_path):
    print("the source names the extracted string, the RTL and the routed logic")
    folder = tmp_path / "spec" / "dnl" / "typical"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* string_dac, extracted by Magic\n")
    (tmp_path / "spec" / "loop" / "typical").mkdir(parents=True)
    (tmp_path / "spec" / "loop" / "typical" / "cells.spice").write_text("* buffer\n")
    dnl = {"name": "boundary_dnl", "figure": "dnl.boundary_dnl_lsb"}
    loop = {"name": "phase_margin", "figure": "loop.phase_margin_deg"}
    logic = {"name": "logic_bench", "figure": "logic.failures"}
    assert datasheet_table.source_text(dnl, [("typical", 0.04, "schematic")], tmp_path) == "schematic, extracted string"
    assert datasheet_table.source_text(loop, [("typical", 70.0, "schematic")], tmp_path) == "schematic"
    assert datasheet_table.source_text(logic, [("typical", 0.0, "configured")], tmp_path) == "RTL in Icarus"


def test_bars_escaped_and_sampled_rows_have_no_typ(tmp_path):
    print("bars are escaped, and a row with samples only has no Typ")
    row = {"name": "midscale_error", "figure": "calibration.error_after_lsb", "max": 3, "about": "|VOUT - 1.2 V|"}
    text = table_of(tmp_path, ["midscale_error,typical sample 1,0.14,LSB,schematic"], [row])
    assert "\\|VOUT - 1.2 V\\|" in text
    assert cells_of(text)[3] == ""
