#!/usr/bin/env python3
"""regtap sequencing runs"""

import csv
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "sequence/sequence.toml"
OUT = ROOT / "build" / "sequence"
WORKERS = int(os.environ.get("SEQUENCE_JOBS", "2"))

# case, corner, load
RUNS = [
    ("vdd_after_en", "typical", "50p"),
    ("vdd_after_en", "slow_cold", "10p"),
    ("vdd_after_en", "slow_cold", "50p"),
    ("vdd_after_en", "slow_cold", "200p"),
    ("vdd_ramp_slow", "typical", "50p"),
    ("vdd_ramp_slow", "slow_cold", "10p"),
    ("vdd_ramp_slow", "slow_cold", "50p"),
    ("vdd_ramp_slow", "slow_cold", "200p"),
    ("vddl_absent", "typical", "50p"),
    ("vddl_absent", "fast_hot", "50p"),
    ("op_vddl_absent", "typical", "50p"),
    ("op_vddl_absent", "slow_cold", "50p"),
    ("op_vddl_absent", "fast_hot", "50p"),
    ("vddl_after_vdd", "typical", "50p"),
    ("vddl_after_vdd", "slow_cold", "10p"),
    ("vddl_after_vdd", "slow_cold", "50p"),
    ("vddl_after_vdd", "slow_cold", "200p"),
    ("vddl_dip", "typical", "50p"),
    ("vddl_dip", "slow_cold", "50p"),
    ("vref_after_vdd", "typical", "50p"),
    ("vref_after_vdd", "slow_cold", "10p"),
    ("vref_after_vdd", "slow_cold", "50p"),
    ("vref_after_vdd", "slow_cold", "200p"),
    ("en_pulse_cal", "typical", "50p"),
    ("en_pulse_cal", "slow_cold", "50p"),
    ("en_pulse_ready", "typical", "50p"),
    ("en_pulse_ready", "typical", "200p"),
    ("en_pulse_ready", "slow_cold", "50p"),
    ("en_pulse_ready", "slow_cold", "200p"),
    ("low_vdd_cal", "typical", "50p"),
    ("low_vdd_cal", "slow_cold", "50p"),
    ("buffer_restart", "typical", "50p"),
    ("buffer_restart", "slow_cold", "50p"),
    ("buffer_restart", "fast_hot", "50p"),
    ("buffer_restart", "slow_hot", "50p"),
    ("buffer_restart", "slow_cold", "200p"),
    ("buffer_vdd_late", "typical", "50p"),
    ("buffer_vdd_late", "slow_cold", "50p"),
    ("buffer_vdd_late", "fast_hot", "50p"),
    ("buffer_vdd_late", "slow_hot", "50p"),
]

# figure: lowest, highest and the loads it holds at, None for any
PEAK = {"vout_peak_v": (None, 1.25, ["50p"])}
ERROR = {"error_lsb": (-3, 3, None)}
CHECKS = {
    "vdd_after_en": {**PEAK, **ERROR},
    "vdd_ramp_slow": {**PEAK, **ERROR, "bias_start_us": (None, 10, None)},
    "vddl_absent": {"iref_ua": (None, 50, None), "iref_peak_ua": (None, 50, None),
                    "vout_v": (None, 0.05, None), "shifter_max_v": (None, 0.1, None),
                    "taps_on": (None, 0, None)},
    "op_vddl_absent": {"vout_v": (None, 0.05, None), "iref_ua": (None, 50, None)},
    "vddl_after_vdd": {**PEAK, **ERROR, "taps_max": (None, 1, None)},
    "vddl_dip": {**PEAK, **ERROR, "ready_before": (1, None, None), "supok_drops": (1, None, None),
                 "ready_drops": (1, None, None), "taps_after": (None, 1, None)},
    "vref_after_vdd": {**PEAK, **ERROR},
    "en_pulse_cal": {**PEAK, **ERROR, "search_cut": (1, None, None), "pwren_drops": (1, None, None)},
    "en_pulse_ready": {**PEAK, **ERROR, "ready_before": (1, None, None), "pwren_drops": (1, None, None)},
    "low_vdd_cal": {**PEAK, **ERROR, "ready_before_raise": (1, None, None), "supok_held": (1, None, None)},
    "buffer_restart": {"peak_first": (None, 1.25, ["50p"]), "peak_restart": (None, 1.25, ["50p"])},
    "buffer_vdd_late": {"peak_first": (None, 1.25, ["50p"])},
}

FIGURE = re.compile(r"([a-z_][a-z0-9_]*)=([-+0-9.eE]+|nan|inf)")
CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.]+)|Total elapsed time \(seconds\) = ([0-9.]+)")


def judge(case, load, figures):
    failures = []
    for name, (lowest, highest, loads) in CHECKS[case].items():
        if loads is not None and load not in loads:
            continue
        if name not in figures:
            failures.append(f"{name} missing")
            continue
        value = figures[name]
        if math.isnan(value):
            failures.append(f"{name} is nan")
            continue
        if lowest is not None and value < lowest:
            failures.append(f"{name} {value:g} < {lowest:g}")
        if highest is not None and value > highest:
            failures.append(f"{name} {value:g} > {highest:g}")
    return failures


def cpu_seconds(folder):
    seconds = 0.0
    for log in folder.rglob("run.log"):
        for match in CPU.finditer(log.read_text(errors="replace")):
            seconds = max(seconds, float(match.group(1) or match.group(2)))
    return seconds


def run(entry):
    case, corner, load = entry
    name = f"{case}.{corner}.{load}"
    folder = OUT / name
    print(f"start {name}", flush=True)
    started = time.time()
    done = subprocess.run(
        ["signoff", "sim", CONFIG, case, "--corner", corner, "--at", f"cload={load}", "-j", "1", "--out", str(folder)],
        cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.txt").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        if line.startswith(f"{case} ") and ": " in line:
            for key, value in FIGURE.findall(line.split(": ", 1)[1]):
                figures[key] = float(value)
    failures = judge(case, load, figures)
    if done.returncode != 0:
        failures.insert(0, f"signoff sim exit {done.returncode}")
    verdict = "fail" if failures else "pass"
    seconds = cpu_seconds(folder)
    shown = " ".join(f"{key}={value:.4g}" for key, value in figures.items())
    print(f"{verdict} {name} ({seconds:.0f} s CPU, {time.time() - started:.0f} s wall) {shown}", flush=True)
    for failure in failures:
        print(f"  {failure}", flush=True)
    result = {"case": case, "corner": corner, "load": load, "verdict": verdict, "cpu_s": round(seconds),
              "figures": figures, "failures": failures, "folder": str(folder.relative_to(ROOT))}
    (OUT / f"{name}.json").write_text(json.dumps(result, indent=1))
    return result


def main(selected):
    OUT.mkdir(parents=True, exist_ok=True)
    names = {entry: {entry[0], ".".join(entry)} for entry in RUNS}
    runs = [entry for entry in RUNS if not selected or names[entry] & set(selected)]
    runs.sort(key=lambda entry: min((selected.index(name) for name in names[entry] if name in selected), default=0))
    unknown = set(selected) - set().union(*names.values())
    if unknown:
        sys.exit(f"unknown case or run: {' '.join(sorted(unknown))}")
    print(f"{len(runs)} runs, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        current = list(pool.map(run, runs))

    # summary of every run on record, this one's and earlier ones
    order = {entry: index for index, entry in enumerate(RUNS)}
    results = [json.loads(path.read_text()) for path in OUT.glob("*.json")]
    results.sort(key=lambda result: order.get((result["case"], result["corner"], result["load"]), len(order)))

    # summary table
    with open(OUT / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "corner", "load", "verdict", "cpu_s", "folder", "figures", "failures"])
        for result in results:
            shown = " ".join(f"{key}={value:.4g}" for key, value in result["figures"].items())
            writer.writerow([result["case"], result["corner"], result["load"], result["verdict"],
                             result["cpu_s"], result["folder"], shown, "; ".join(result["failures"])])
    failed = [result for result in current if result["verdict"] == "fail"]
    missing = len(RUNS) - len(results)
    print(f"{len(current) - len(failed)} of {len(current)} runs pass, {len(results)} on record, "
          f"{missing} not run, results in {OUT / 'results.csv'}")
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
