#!/usr/bin/env python3
"""Sign-off cost per bench"""

import json
import sys
from collections import defaultdict
from pathlib import Path

SERIAL_CHECKS = ("drc", "lvs", "pex")


def fail(message):
    print(f"signoff_cost: {message}", file=sys.stderr)
    sys.exit(1)


def group_of(run_folder, report_folder):
    # Name a run by its bench, or by the fault whose copy ran it
    parts = run_folder.relative_to(report_folder).parts
    if parts[0] == "faults" and len(parts) > 2:
        return f"fault {parts[1]}"
    if parts[0] == "spec" and len(parts) == 3:
        return parts[1]
    raise ValueError(f"{run_folder} is not a bench run")


def run_seconds(command_file):
    # Time a run from its command line, written at the start, to its log's last write
    log = command_file.with_suffix("")
    if not log.is_file():
        raise ValueError(f"{command_file.parent} has no {log.name}")
    seconds = log.stat().st_mtime - command_file.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{log} is older than its command line")
    return seconds


def serial_seconds(report_folder):
    # Take the single-thread layout checks from the report
    path = report_folder / "report.json"
    try:
        checks = json.loads(path.read_text())["checks"]
    except (OSError, ValueError, KeyError) as error:
        raise ValueError(f"{path} cannot be read: {error}") from error
    return {name: float(checks[name]["seconds"]) for name in SERIAL_CHECKS
            if name in checks and checks[name]["status"] != "n/a"}


def cost(report_folder):
    # Sum the runs of each bench and fault
    # A fault's own folder holds the command of its whole copied run, which is
    # timed through the simulations inside it instead.
    totals = defaultdict(lambda: [0, 0.0])
    # Deck benches log to run.log, command benches to command.log.
    command_files = list(report_folder.rglob("run.log.cmd")) + list(report_folder.rglob("command.log.cmd"))
    for command_file in sorted(command_files):
        if command_file.parent.parent.name == "faults":
            continue
        name = group_of(command_file.parent, report_folder)
        totals[name][0] += 1
        totals[name][1] += run_seconds(command_file)
    if not totals:
        raise ValueError(f"{report_folder} holds no bench run")
    for name, seconds in serial_seconds(report_folder).items():
        totals[f"{name} check"] = [1, seconds]
    return dict(totals)


def table(folders):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Configuration", "     - Bench", "     - Runs", "     - Run minutes"]
    grand = 0.0
    for folder in folders:
        for name, (runs, seconds) in sorted(cost(folder).items()):
            lines += [f"   * - {folder.name}", f"     - {name}", f"     - {runs}",
                      f"     - {seconds / 60:.1f}"]
            grand += seconds
    lines += ["   * - total", "     -", "     -", f"     - {grand / 60:.1f}"]
    return "\n".join(lines), grand


def main():
    if len(sys.argv) < 2:
        fail("usage: signoff_cost.py REPORT_FOLDER ...")
    folders = [Path(argument) for argument in sys.argv[1:]]
    for folder in folders:
        if not folder.is_dir():
            fail(f"{folder} is missing")
    try:
        text, grand = table(folders)
    except ValueError as error:
        fail(str(error))
    print(text)
    print(f"signoff_cost: {grand / 60:.1f} minutes of single-thread runs in all")


if __name__ == "__main__":
    main()
