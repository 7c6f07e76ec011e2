"""regtap_ctrl through d_cosim"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "regtap_cosim.vvp"
DECK = ROOT / "tests" / "cases" / "cosim_order.cir"


def read_vcd(path):
    """Return {signal: [(time_us, value)]} from an ngspice digital dump."""
    text = path.read_text()
    names = dict(re.findall(r"\$var wire 1 (\S+) (\S+) \$end", text))
    if not names:
        raise ValueError(f"{path} holds no signals")
    body = text.split("$enddefinitions $end", 1)[1]
    changes, time = {name: [] for name in names.values()}, 0.0
    for word in body.split():
        if word.startswith("#"):
            time = int(word[1:]) * 1e-6
        elif word[0] in "01xz" and word[1:] in names:
            changes[names[word[1:]]].append((time, word[0]))
    return changes


def level_at(changes, signal, time_us):
    value = "x"
    for time, level in changes[signal]:
        if time > time_us:
            break
        value = level
    return value


def run_channel(tmp_path, cmp_level):
    if not VVP.exists():
        pytest.fail(f"{VVP} is missing; run make rtl")
    shutil.copy(VVP, tmp_path / VVP.name)
    deck = tmp_path / "cosim.cir"
    deck.write_text(DECK.read_text().replace("{cmp_level}", str(cmp_level)))
    print(f"running ngspice with the comparator at {cmp_level} V")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert "mismatched" not in done.stdout + done.stderr, "d_cosim port counts disagree"
    return read_vcd(tmp_path / "cosim.vcd")


def trim_at(changes, time_us):
    bits = [level_at(changes, f"trim{bit}_d", time_us) for bit in range(7)]
    assert "x" not in bits and "z" not in bits, bits
    return sum(int(level) << bit for bit, level in enumerate(bits))


@pytest.mark.parametrize("cmp_level", [0.0, 1.2])
def test_sequence_through_cosim(tmp_path, cmp_level):
    changes = run_channel(tmp_path, cmp_level)

    # check midscale during calibration and the user code after it
    assert level_at(changes, "sel16_d", 30.0) == "1"
    assert level_at(changes, "sel31_d", 30.0) == "0"
    assert level_at(changes, "sel16_d", 54.0) == "0"
    assert level_at(changes, "sel31_d", 54.0) == "1"

    # check power-up and ready timing: release at 3.5 us, ready 47 cycles after enable
    assert level_at(changes, "pwren_d", 4.0) == "0"
    assert level_at(changes, "pwren_d", 5.0) == "1"
    assert level_at(changes, "ready_d", 48.0) == "0"
    assert level_at(changes, "ready_d", 50.0) == "1"

    # check a comparator stuck at either level: one search ends at 63, the other at 0, so 64 half steps
    assert level_at(changes, "cal_sat_d", 54.0) == "1"
    assert trim_at(changes, 54.0) == 64


def test_read_vcd_rejects_an_empty_dump(tmp_path):
    path = tmp_path / "empty.vcd"
    path.write_text("$enddefinitions $end\n")
    with pytest.raises(ValueError):
        read_vcd(path)
