#!/usr/bin/env python3
# Electrical characteristics table
#
# doc/electrical.rst is written by this script from one sign-off run's
# spec/values.csv and the rows of signoff/regtap.toml and the file it
# includes. Run it as `make table RUN=build/signoff/regtap TITLE="..."`.

import csv
import sys
import tomllib
from pathlib import Path


def fail(message):
    print(f"datasheet_table: {message}", file=sys.stderr)
    sys.exit(1)


def read_rows(config):
    # Collect the rows of a configuration and of the files it includes
    if not config.is_file():
        fail(f"no {config}")
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += read_rows(Path(include))
    rows += data.get("spec", [])
    return rows


def read_values(path):
    # Group the values of every row by place
    if not path.is_file():
        fail(f"no {path}")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (KeyError, ValueError):
                fail(f"unreadable line in {path}: {record}")
            values.setdefault(record["row"], []).append((record["where"], number, record["netlist"]))
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}"
    if "min" in row:
        return f">= {number(row['min'])}"
    if "max" in row:
        return f"<= {number(row['max'])}"
    return "printed"


def typical_text(places):
    # Take the typical corner without mismatch, or the range of its places
    typical = [value for where, value, _ in places if where.split()[0] == "typical" and "sample" not in where]
    if not typical:
        return ""
    low, high = min(typical), max(typical)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def uses_extracted_string(run, bench):
    # Look for the extracted string in any run folder of the bench
    if run is None:
        return False
    return any("extracted" in path.read_text() for path in (run / "spec" / bench).glob("*/cells.spice"))


def source_text(row, places, run=None):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    netlists = sorted({netlist for _, _, netlist in places})
    if netlists == ["configured"]:
        return {"logic": "RTL in Icarus", "flow": "routed logic"}.get(bench, "command")
    if netlists == ["schematic"] and uses_extracted_string(run, bench):
        return "schematic, extracted string"
    return ", ".join(netlists)


def table(rows, values, run=None):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 10 9 9 9 7 22", "",
             "   * - Parameter", "     - Limit", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Source"]
    for row in rows:
        places = values.get(row["name"])
        about = row.get("about", row["name"])
        if row.get("stretch"):
            about += " (stretch)"
        if not places:
            cells = [about, limit_text(row), "no figure", "", "", row.get("unit", ""), "pending"]
        else:
            numbers = [value for _, value, _ in places]
            cells = [about, limit_text(row), number(min(numbers)), typical_text(places),
                     number(max(numbers)), row.get("unit", ""), source_text(row, places, run)]
        # Escape bars, which reStructuredText reads as substitutions
        cells = [str(cell).replace("|", "\\|") for cell in cells]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        fail("usage: datasheet_table.py CONFIG RUN_FOLDER TITLE")
    config, run, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    print(f"datasheet_table: reading {config} and {run}", flush=True)
    rows = read_rows(config)
    values = read_values(run / "spec" / "values.csv")
    text = (".. Written by scripts/datasheet_table.py from the sign-off run named below.\n\n"
            f"{title}\n\n" + table(rows, values, run))
    out = Path("doc/electrical.rst")
    out.write_text(text)
    print(f"datasheet_table: wrote {out}, {len(rows)} rows", flush=True)


if __name__ == "__main__":
    main()
