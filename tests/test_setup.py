"""Test and plot set-up"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plots.py"
spec = importlib.util.spec_from_file_location("plots_drawn", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PNG = b"\x89PNG\r\n\x1a\n"
HEADER = "row,where,value,unit,netlist\n"


def write_run(run, lines, curves):
    # Lay out values.csv and the decks' curve files as a sign-off run does
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    for relative, text in curves.items():
        path = run / "spec" / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_make_test_fails_when_nothing_is_collected(tmp_path):
    print(f"make test on an empty folder, {tmp_path}")
    empty = tmp_path / "empty"
    empty.mkdir()
    # Keep the venv and the logic as they are, and run pytest from this interpreter
    command = ["make", "--no-print-directory", "-o", "build/venv/ready", "-o", "build/rtl/regtap_cosim.vvp",
               "test", f"TESTS={empty}", f"VENV_PYTHON={sys.executable}"]
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("MAKE") and name != "MFLAGS"}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "no test collected" in result.stderr
    assert "Error 5" in result.stderr


def test_noise_and_loop_curves_drawn(tmp_path):
    print("noise and loop curves drawn into PNG files with matplotlib")
    run = tmp_path / "run"
    density = " 1.0e+01  4.2e-07\n 1.0e+03  2.5e-07\n 1.0e+05  2.0e-07\n"
    loop = " 1.0e+01  9.0e+01  1.0e+01 -9.5e+01\n 1.0e+06 -1.0e+01  1.0e+06 -1.2e+02\n"
    curves = {"noise/slow_cold/noise_density.txt": density}
    lines = ["output_noise,slow_cold,76.4,uV,extracted", "output_noise,typical,72.6,uV,extracted"]
    for load, margin in (("10p", 75.7), ("50p", 68.0), ("200p", 59.5)):
        curves[f"loop/fast_hot_cload_{load}/loop_gain.txt"] = loop
        lines.append(f"phase_margin,fast_hot cload={load},{margin},deg,schematic")
    write_run(run, lines, curves)

    out = tmp_path / "plots"
    out.mkdir()
    rows = plots.read_values(run)
    plots.plot_noise(run, rows, out)
    plots.plot_loop(run, rows, out)
    for name in ("noise.png", "loop.png"):
        assert (out / name).read_bytes()[:8] == PNG
