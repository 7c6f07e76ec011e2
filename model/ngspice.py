# ngspice runs and their output

import os
import re
import subprocess
from pathlib import Path

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FAILURES = re.compile(r"^\s*(error\b|.*simulation interrupted|.*no simulations run|"
                      r".*too few parameters|.*unknown subckt|.*could not find)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def read_values(text, names):
    values = {}
    wanted = set(names)
    for line in text.splitlines():
        match = re.match(r"^\s*([\w().#:\-]+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        if not NUMBER.match(match.group(2)):
            raise SimulationError(f"{match.group(1)} is not a number: {match.group(2)}")
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SimulationError(f"missing from the ngspice output: {shown}")
    return values


def check_log(text):
    for line in text.splitlines():
        if FAILURES.match(line):
            raise SimulationError(f"ngspice reported: {line.strip()}")


def run(deck, init_dir=None):
    deck = Path(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if init_dir is not None:
        environment["SPICE_USERINIT_DIR"] = str(init_dir)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice cannot be started: {error}") from error
    text = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck.name}")
    check_log(text)
    return text


def write_kit_init(folder, pdk_root):
    # Load the kit's compiled models, as signoff's own init does, for runs outside signoff
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    missing = [name for name in models if not (osdi / name).is_file()]
    if missing:
        raise SimulationError(f"kit models missing under {osdi}: {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in models]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")
    return Path(folder)
