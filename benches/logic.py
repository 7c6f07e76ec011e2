#!/usr/bin/env python3
# Calibration logic bench and reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/regtap_ctrl.sv")
TESTBENCHES = (("logic_bench", "failures"), ("logic_reset", "unknown_outputs"))
TOOLS = ("iverilog", "vvp")


class BenchError(Exception):
    pass


def read_count(text, name):
    # Take the testbench's one count line, which must hold a whole number
    lines = [line for line in text.splitlines() if re.match(rf"^\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the simulation output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} '{name}' lines in the simulation output, expected one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"{name} is not a whole number: {lines[0].strip()}")
    return int(match.group(1))


def missing_tools():
    return [tool for tool in TOOLS if shutil.which(tool) is None]


def compile_testbench(root, testbench, output):
    # Compile one testbench with the RTL of the tree at root
    command = ["iverilog", "-g2012", "-o", str(output),
               str(Path(root) / "sim" / f"{testbench}.sv"), str(Path(root) / RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    Path(output).with_suffix(".compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench} with {result.returncode}: {result.stderr.strip()}")


def simulate(compiled, log):
    # Run one compiled testbench, keeping its whole output
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed on {Path(compiled).name} with {result.returncode}")
    return result.stdout


def run_testbench(root, testbench, figure, run_dir):
    compiled = Path(run_dir) / f"{testbench}.vvp"
    compile_testbench(root, testbench, compiled)
    output = simulate(compiled, Path(run_dir) / f"{testbench}.log")
    return read_count(output, figure)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    missing = missing_tools()
    if missing:
        print(f"logic: missing tool: {', '.join(missing)}", file=sys.stderr)
        return 1

    figures = {}
    try:
        for testbench, figure in TESTBENCHES:
            print(f"logic: compiling and running {testbench} against {RTL}", flush=True)
            figures[figure] = run_testbench(Path.cwd(), testbench, figure, run_dir)
            print(f"logic: {testbench} done, output in {testbench}.log", flush=True)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
