#!/usr/bin/env python3
# Datasheet curves
#
# This script writes every PNG in doc/plots/ from one sign-off run's folder
# (spec/values.csv and the decks' own output), and the drawn string through
# layout/plot_layout.py, whose picture it places there too. Run it as
# `make plots RUN=build/signoff/regtap`.

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_table  # noqa: E402

LSB_MV = 2400.0 / 1024
SIZE = (5.0, 3.0)
DPI = 100


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def read_values(run):
    # Read every row's value at every corner and sample
    return datasheet_table.read_values(run / "spec" / "values.csv")


def worst_where(rows, name, largest=True):
    # Pick where a row is worst, by its largest or smallest value
    if name not in rows:
        fail(f"row {name} is not in values.csv")
    pick = max if largest else min
    return pick(rows[name], key=lambda item: item[1])[0]


def run_folder(run, bench, where):
    # Map a values.csv place to the bench's run folder
    folder = run / "spec" / bench / re.sub(r"[ =]", "_", where.strip())
    if not folder.is_dir():
        fail(f"no run folder {folder}")
    return folder


def read_columns(path, columns):
    # Read wrdata output, which repeats the scale before every vector
    if not path.is_file():
        fail(f"no {path}")
    data = [[] for _ in columns]
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            fail(f"unreadable line in {path}: {line}")
        for slot, column in enumerate(columns):
            data[slot].append(numbers[column])
    if not data[0]:
        fail(f"{path} holds no data")
    return data


def read_printed(path, pattern):
    # Collect "name = value" lines of an ngspice log
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(rf"^\s*({pattern})\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def pyplot():
    # Load matplotlib only for drawing, so that the readers work without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_dnl(run, rows, out):
    where = worst_where(rows, "boundary_dnl")
    log = run_folder(run, "dnl", where) / "run.log"
    printed = read_printed(log, r"dnl_b\d+")
    boundaries = list(range(1, 32))
    missing = [b for b in boundaries if f"dnl_b{b}" not in printed]
    if missing:
        fail(f"{log} lacks boundaries {missing}")
    figure, axis = pyplot().subplots(figsize=SIZE)
    axis.stem([32 * b for b in boundaries], [printed[f"dnl_b{b}"] for b in boundaries])
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="red", linestyle="--", linewidth=1)
    axis.set_xlabel("code at the boundary")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title(f"Boundary DNL at VOUT, {where}")
    save(figure, out / "dnl.png")


def plot_inl(run, rows, out):
    where = worst_where(rows, "inl")
    path = run_folder(run, "model", where) / "inl_draws.txt"
    (values,) = read_columns(path, [0])
    figure, axis = pyplot().subplots(figsize=SIZE)
    axis.hist(values, bins=40)
    axis.axvline(1.0, color="red", linestyle="--", linewidth=1)
    axis.set_xlabel("worst |INL|, codes 32 to 1023 (LSB)")
    axis.set_ylabel("draws")
    axis.set_title(f"Model INL over {len(values)} mismatch draws, {where}")
    save(figure, out / "inl.png")


def plot_calibration(run, out):
    path = run_folder(run, "channel", "typical") / "channel_wave.txt"
    time, vout, *bits = read_columns(path, [0, 1, 3, 5, 7, 9, 11, 13, 15])
    trim = [sum((bit[index] > 0.6) << weight for weight, bit in enumerate(bits))
            for index in range(len(time))]
    figure, axis = pyplot().subplots(figsize=SIZE)
    axis.plot([t * 1e6 for t in time], vout, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    other = axis.twinx()
    other.step([t * 1e6 for t in time], trim, color="tab:orange", linewidth=1, where="post")
    other.set_ylabel("trim code", color="tab:orange")
    axis.set_title("Enable, calibration and codes 1000, 32, 528, typical")
    save(figure, out / "calibration.png")


def plot_step(run, rows, out):
    where = worst_where(rows, "step_settling")
    path = run_folder(run, "settle", where) / "settle_wave.txt"
    time, vout = read_columns(path, [0, 1])
    keep = [index for index, t in enumerate(time) if 4e-6 <= t <= 15e-6]
    figure, axis = pyplot().subplots(figsize=SIZE)
    axis.plot([time[i] * 1e6 for i in keep], [vout[i] for i in keep], linewidth=1)
    for code in (480, 544):
        axis.axhline(code * LSB_MV / 1e3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"Code 480 to 544 and back, 50 pF, {where}")
    save(figure, out / "step.png")


def plot_loop(run, rows, out):
    corner = worst_where(rows, "phase_margin", largest=False).split()[0]
    figure, (gain, phase) = pyplot().subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for load in ("10p", "50p", "200p"):
        path = run_folder(run, "loop", f"{corner} cload={load}") / "loop_gain.txt"
        frequency, decibels, degrees = read_columns(path, [0, 1, 3])
        gain.semilogx(frequency, decibels, linewidth=1, label=f"{load}F")
        phase.semilogx(frequency, degrees, linewidth=1, label=f"{load}F")
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(f"Buffer loop gain, {corner}")
    save(figure, out / "loop.png")


def plot_rejection(run, out):
    figure, axis = pyplot().subplots(figsize=SIZE)
    for corner in ("typical", "slow_cold", "fast_hot", "slow_hot"):
        path = run_folder(run, "op", corner) / "rejection.txt"
        frequency, decibels = read_columns(path, [0, 1])
        axis.semilogx(frequency, decibels, linewidth=1, label=corner)
    axis.axhline(60, color="grey", linewidth=0.5)
    axis.axhline(40, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection from VDD (dB)")
    axis.legend(fontsize=8)
    axis.set_title("VDD to VOUT at code 528, 50 pF")
    save(figure, out / "rejection.png")


def plot_noise(run, rows, out):
    where = worst_where(rows, "output_noise")
    path = run_folder(run, "noise", where) / "noise_density.txt"
    frequency, density = read_columns(path, [0, 1])
    figure, axis = pyplot().subplots(figsize=SIZE)
    axis.loglog(frequency, [value * 1e9 for value in density], linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT noise (nV/rtHz)")
    axis.set_title(f"Output noise density at code 528, {where}")
    save(figure, out / "noise.png")


def plot_layout(out):
    # Render the drawn string with KLayout's own Python
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    gds = Path("build/layout/string_dac.gds")
    if not gds.is_file():
        fail(f"no {gds}, run make layout")
    result = subprocess.run([python, "layout/plot_layout.py", str(gds), str(out / "string_dac_layout.png")])
    if result.returncode != 0:
        fail("layout/plot_layout.py failed")


def main():
    if len(sys.argv) != 2:
        fail("usage: plots.py build/signoff/regtap")
    run = Path(sys.argv[1])
    out = Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    print(f"plots: reading {run}", flush=True)

    rows = read_values(run)
    plot_dnl(run, rows, out)
    plot_inl(run, rows, out)
    plot_calibration(run, out)
    plot_step(run, rows, out)
    plot_loop(run, rows, out)
    plot_rejection(run, out)
    plot_noise(run, rows, out)
    plot_layout(out)


if __name__ == "__main__":
    main()
