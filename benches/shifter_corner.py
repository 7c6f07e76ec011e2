#!/usr/bin/env python3
# Level shifter at the flip corner

import os
import re
import subprocess
import sys
from pathlib import Path

# The static current shows the mismatch draw even where the count and delay do not change.
FIGURES = ("delay_ns", "flips", "static_na")

# An output that never crosses half of VDD has no delay to measure. The deck's
# delays run from 1.9 us to its end at 5 us, so the delay is then printed as
# that span, and only when the deck's own level check says the outputs never flipped.
NO_EDGE_NS = 3100.0


def fail(message):
    print(f"shifter_corner: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def flip_corner_header(text):
    # Move the MOS to slow NMOS and fast PMOS, keeping any mismatch
    text, count = re.subn(r"(?m)^(\.lib\s+\S+\s+)mos_ss(_mismatch)?\s*$",
                          lambda match: f"{match.group(1)}mos_sf{match.group(2) or ''}", text)
    if count == 0:
        fail("no mos_ss section in the model header")

    # Raise VDD to its maximum against the low VDDL
    text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd=3.6", text)
    if count == 0:
        fail("no vdd parameter in the model header")
    return text


def read_figures(text):
    # Collect the figures, every one of which must be present and a number
    values = {}
    delay_failed = False
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in FIGURES:
            if match.group(1) == "delay_ns" and match.group(2) == "failed":
                delay_failed = True
                continue
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                fail(f"{match.group(1)} is not a number: {match.group(2)}")
    if delay_failed and "delay_ns" not in values:
        if values.get("flips") != 0:
            fail("delay_ns is not a number: failed, although the outputs flip")
        values["delay_ns"] = NO_EDGE_NS
    missing = [name for name in FIGURES if name not in values]
    if missing:
        fail(f"missing from the ngspice output: {', '.join(missing)}")
    return values


def deck_body(path):
    # Drop the title, the cell include and the supply defaults, which the header and netlist replace
    kept = []
    for line in path.read_text().splitlines()[1:]:
        lowered = line.lower()
        if lowered.startswith(".include"):
            continue
        if re.match(r"^\.param\s+vdd\s*=", lowered):
            continue
        kept.append(line)
    return "\n".join(kept)


def main():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    run_dir = Path(environment("SIGNOFF_DIR"))
    bench = Path(__file__).resolve().parent / "shifter.sp"

    print(f"shifter_corner: reading {header.name} and {netlist.name}", flush=True)
    header_text = flip_corner_header(header.read_text())
    (run_dir / "header_sf.spice").write_text(header_text)

    deck = run_dir / "shifter_sf.sp"
    deck.write_text("* level shifter at mos_sf and 3.6 V\n"
                    f".include {run_dir / 'header_sf.spice'}\n"
                    f".include {netlist.resolve()}\n"
                    f"{deck_body(bench)}\n")

    print(f"shifter_corner: running ngspice on {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                            capture_output=True, text=True)
    (run_dir / "shifter_sf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}")

    for name, value in read_figures(result.stdout).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
