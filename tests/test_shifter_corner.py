"""Header rewrite and figure reading of the level-shifter corner script"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "shifter_corner.py"
spec = importlib.util.spec_from_file_location("shifter_corner", SCRIPT)
shifter_corner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(shifter_corner)

HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1
.temp -40
.param vdd=3.0
.param vddl=1.08
"""


def test_header_moves_to_slow_nmos_fast_pmos_at_high_vdd():
    text = shifter_corner.flip_corner_header(HEADER)
    assert ".lib /kit/models/cornerMOShv.lib mos_sf\n" in text
    assert "mos_ss" not in text
    assert ".param vdd=3.6\n" in text
    assert ".param vddl=1.08\n" in text
    assert ".temp -40\n" in text
    assert "res_wcs" in text


def test_header_keeps_mismatch_sections():
    text = shifter_corner.flip_corner_header(HEADER.replace("mos_ss\n", "mos_ss_mismatch\n"))
    assert ".lib /kit/models/cornerMOShv.lib mos_sf_mismatch\n" in text
    assert "mos_fs" not in text


@pytest.mark.parametrize("header", [HEADER.replace("mos_ss", "mos_tt"), HEADER.replace(".param vdd=3.0\n", "")])
def test_header_without_slow_section_or_vdd_fails(header):
    with pytest.raises(SystemExit):
        shifter_corner.flip_corner_header(header)


def test_figures_known_answer():
    values = shifter_corner.read_figures("delay_ns = 7.19e+00\nother = 3\nflips = 1\nstatic_na = 0.52\n")
    assert values == {"delay_ns": pytest.approx(7.19), "flips": 1.0, "static_na": pytest.approx(0.52)}


@pytest.mark.parametrize("text", ["delay_ns = 7.19\nstatic_na = 0.5\n", "", "delay_ns = nan-ish\nflips = 1\nstatic_na = 0.5\n",
                                  "delay_ns = 7.19\nflips = 1\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(SystemExit):
        shifter_corner.read_figures(text)


@pytest.mark.parametrize("text", ["delay_ns = failed\nflips = 0\nstatic_na = 0.5\n",
                                  "flips = 0\nstatic_na = 0.5\ndelay_ns = failed\n"])
def test_outputs_that_never_flip_get_the_whole_span(text):
    values = shifter_corner.read_figures(text)
    assert values == {"delay_ns": pytest.approx(3100.0), "flips": 0.0, "static_na": pytest.approx(0.5)}


@pytest.mark.parametrize("text", ["delay_ns = failed\nflips = 1\nstatic_na = 0.5\n", "delay_ns = failed\nstatic_na = 0.5\n",
                                  "flips = 1\nstatic_na = 0.5\ndelay_ns = failed\n"])
def test_unmeasured_delay_with_flipping_outputs_fails(text):
    with pytest.raises(SystemExit):
        shifter_corner.read_figures(text)
