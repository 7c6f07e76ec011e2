"""Error and noise model on strings with known answers"""

import importlib.util
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from model import (Buffer, ResistorString, SimulationError, boundary_dnl, dac_volts, dnl_agreement,
                   drawn_string, held_codes, inl_draws, leakage_shift, loading_dnl_lsb, loading_dnl_steps,
                   nominal_dnl, output_noise, percentile, read_values, thermal_volts, thevenin_ohm,
                   vout_codes, worst_boundaries, worst_boundary, worst_inl)
from model.decks import (SWITCH_VDS, held_deck, held_tables, hold_plan, mismatch_header, shunt_ohm,
                         switch_tables, tap_volts)
from model.netlist import NetlistError
from model.ngspice import check_log, write_kit_init

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FAULT = ROOT / "tests" / "faults" / "select_shifter_on_vddl.patch"

SCRIPT = ROOT / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

VREF = 1.2
UNLOADED = 1e15
IDEAL_BUFFER = Buffer([(0.0, 0.0), (VREF, 2 * VREF)], 0.0)


def string(coarse=None, fine=None, switch=0.0, leakage=None):
    return ResistorString(VREF, coarse or [1000.0] * 32, fine or [UNLOADED] * 32,
                          [switch] * 32, [switch] * 32, leakage)


def unit_changed(unit, share):
    coarse = [1000.0] * 32
    coarse[unit] *= 1 + share
    return string(coarse)


# ideal string

def test_ideal_string_has_no_dnl_or_inl():
    volts = vout_codes(string(), IDEAL_BUFFER)
    assert max(abs(value) for value in boundary_dnl(volts).values()) < 1e-9
    assert abs(worst_inl(volts)[1]) < 1e-9
    assert volts[512] == pytest.approx(1.2, abs=1e-9)


# one coarse unit 1 % long

def test_long_unit_raises_the_boundary_above_it():
    # Unit 10 spans codes 320 to 351; the endpoint LSB is 31.01 units over 992 codes
    dnl = boundary_dnl(vout_codes(unit_changed(10, 0.01), IDEAL_BUFFER))
    assert dnl[11] == pytest.approx(1.01 * 31 / 31.01 - 1, abs=1e-9)
    assert dnl[10] == pytest.approx(31 / 31.01 - 1, abs=1e-9)
    assert worst_boundary(dnl) == (11, pytest.approx(0.0096743, abs=1e-6))


def test_long_unit_inl_peaks_at_its_top_tap():
    # Line through codes 32 and 1023, 30.01 + 31/32 units apart; code 352 is tap 11
    code, value = worst_inl(vout_codes(unit_changed(10, 0.01), IDEAL_BUFFER))
    assert code == 352
    assert value == pytest.approx(10.01 * 991 / (30.01 + 31 / 32) - 320, abs=1e-9)
    assert value == pytest.approx(0.2166, abs=1e-4)


def test_short_unit_turns_both_signs():
    volts = vout_codes(unit_changed(10, -0.01), IDEAL_BUFFER)
    boundary, dnl = worst_boundary(boundary_dnl(volts))
    assert boundary == 11 and dnl == pytest.approx(0.99 * 31 / 30.99 - 1, abs=1e-9)
    code, value = worst_inl(volts)
    assert code == 352 and value < -0.2


# loaded segment

def test_loaded_segment_spans_the_derived_step():
    unit, fine, switch = 1000.0, 37500.0, 300.0
    loaded = string(fine=[fine] * 32, switch=switch)
    volts = dac_volts(loaded)
    for boundary in (1, 16, 31):
        step = volts[32 * boundary] - volts[32 * boundary - 1]
        fine_step = volts[32 * boundary + 1] - volts[32 * boundary]
        assert step / fine_step - 1 == pytest.approx(32 * (unit + 2 * switch) / (32 * fine), rel=1e-9)
    assert loading_dnl_steps(unit, switch, 32 * fine) == pytest.approx(0.0426667, rel=1e-5)

    # against the bench's endpoint LSB
    dnl = boundary_dnl(vout_codes(loaded, IDEAL_BUFFER))
    expected = loading_dnl_lsb(unit, switch, 32 * fine)
    assert expected == pytest.approx(31 * 1600 / (1.2e6 + 1600), rel=1e-12)
    assert all(value == pytest.approx(expected, rel=1e-9) for value in dnl.values())


def test_switch_resistance_counts_twice():
    plain = nominal_dnl(string(fine=[37500.0] * 32), IDEAL_BUFFER)[5]
    switched = nominal_dnl(string(fine=[37500.0] * 32, switch=500.0), IDEAL_BUFFER)[5]
    assert switched - plain == pytest.approx(31 * 2000 / (1.2e6 + 2000) - 31 * 1000 / (1.2e6 + 1000),
                                             rel=1e-6)


# worst boundary

@pytest.mark.parametrize("values, expected", [
    ({1: 0.2, 2: -0.3, 3: 0.1}, (2, -0.3)),
    ({1: -0.3, 2: 0.2, 3: 0.1}, (1, -0.3)),
    ({1: 0.1, 2: 0.2, 3: 0.3}, (3, 0.3)),
    ({1: 0.3, 2: 0.2, 3: 0.1}, (1, 0.3)),
])
def test_worst_boundary_either_order(values, expected):
    assert worst_boundary(values) == expected


@pytest.mark.parametrize("long_unit, short_unit, boundary", [(5, 20, 21), (20, 5, 6)])
def test_worst_boundary_of_two_units_either_order(long_unit, short_unit, boundary):
    coarse = [1000.0] * 32
    coarse[long_unit] = 1020.0
    coarse[short_unit] = 970.0
    found, value = worst_boundary(boundary_dnl(vout_codes(string(coarse), IDEAL_BUFFER)))
    assert found == boundary and value < -0.029


@pytest.mark.parametrize("values, expected", [
    ({1: 0.01, 2: -0.05, 3: 0.04, 4: 0.03, 5: -0.02}, [1, 2, 3]),
    ({1: 0.01, 2: -0.02, 3: 0.03, 4: 0.04, 5: -0.05}, [1, 4, 5]),
    ({1: -0.06, 2: 0.02, 3: 0.03, 4: 0.05, 5: -0.04}, [1, 4]),
    ({1: 0.02, 2: 0.06, 3: 0.03, 4: 0.05, 5: -0.04}, [1, 2, 4]),
])
def test_compared_boundaries_either_order(values, expected):
    # Two worst by |DNL|, sign ignored, and boundary 1 whether or not it is among them
    assert worst_boundaries(values, 2, [1]) == expected


def test_compared_boundaries_of_the_model_string():
    # Units 20 and 5 long by 3 % and 2 %, unit 12 short by 1 %: boundaries 21, 6 and 13 lead
    coarse = [1000.0] * 32
    coarse[20], coarse[5], coarse[12] = 1030.0, 1020.0, 990.0
    dnl = boundary_dnl(vout_codes(string(coarse), IDEAL_BUFFER))
    assert worst_boundaries(dnl, 3, [1]) == [1, 6, 13, 21]
    assert worst_boundaries(dnl, 1) == [21]


@pytest.mark.parametrize("model, transistor, expected", [
    ({29: 0.0402, 31: -0.03}, {1: 0.01, 29: -0.0444, 31: 0.0300}, 0.0042),
    ({29: -0.0402, 31: 0.03}, {1: -0.01, 29: 0.0444, 31: -0.0300}, 0.0042),
    ({29: 0.0500, 31: 0.03}, {1: 0.01, 29: 0.0200, 31: -0.0400}, 0.0100),
    ({29: 0.0300, 31: 0.05}, {1: -0.01, 29: -0.0400, 31: 0.0200}, 0.0100),
])
def test_agreement_of_the_worst_magnitudes(model, transistor, expected):
    assert dnl_agreement(model, transistor) == pytest.approx(expected, abs=1e-12)


# held codes on the transistors

def test_held_codes_of_a_boundary_set():
    assert held_codes([29, 1]) == [31, 32, 927, 928, 1023]
    assert held_codes([31, 30]) == [31, 959, 960, 991, 992, 1023]
    assert held_codes([]) == [31, 1023]
    for boundary in (0, 32):
        with pytest.raises(ValueError):
            held_codes([boundary])


def test_boundary_dnl_of_held_codes():
    # VOUT 1 mV a code with 0.5 mV more from code 928 on: the endpoint LSB is 992.5 / 992 mV
    volts = {code: 1e-3 * code + (0.5e-3 if code >= 928 else 0.0) for code in held_codes([1, 29])}
    dnl = boundary_dnl(volts, [1, 29])
    assert dnl[29] == pytest.approx(1.5 * 992 / 992.5 - 1, abs=1e-12)
    assert dnl[1] == pytest.approx(992 / 992.5 - 1, abs=1e-12)
    assert dnl[29] == pytest.approx(0.49924, abs=1e-5)

    # the same as from every code
    every = [1e-3 * code + (0.5e-3 if code >= 928 else 0.0) for code in range(1024)]
    assert dnl == pytest.approx({boundary: boundary_dnl(every)[boundary] for boundary in (1, 29)}, abs=1e-12)
    with pytest.raises(KeyError):
        boundary_dnl(volts, [30])


def test_hold_plan_holds_each_code_10_us():
    plan = hold_plan([31, 32, 927, 928, 1023])
    assert [start for start, _ in plan] == pytest.approx([0.0, 10e-6, 20e-6, 30e-6, 40e-6])
    assert [end for _, end in plan] == pytest.approx([10e-6, 20e-6, 30e-6, 40e-6, 50e-6])


def sources(text):
    # Name and PWL points of every input source, with VDDL at 1.2 V
    found = {}
    for line in text.splitlines():
        parts = line.split(None, 3)
        if len(parts) == 4 and parts[0].startswith(("vsel", "vfine")):
            wave = parts[3].replace("{vddl}", "1.2")
            numbers = [float(value) for value in wave.removeprefix("pwl(").rstrip(")").split()]
            found[parts[0][1:]] = list(zip(numbers[0::2], numbers[1::2])) or [(0.0, numbers[0])]
    return found


def level(points, time):
    # Linear between the points, held after the last
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def decoded_codes(text):
    # Decode the select and fine inputs at every read time of the deck
    found = sources(text)
    reads = [float(line.split("at=")[1]) for line in text.splitlines() if line.startswith("meas tran held_")]
    codes = []
    for time in reads:
        high = [segment for segment in range(32) if level(found[f"sel{segment}"], time) > 0.6]
        fine = sum(1 << bit for bit in range(5) if level(found[f"fine{bit}"], time) > 0.6)
        assert len(high) == 1, f"selects {high} high at {time}"
        codes.append(32 * high[0] + fine)
    return codes


@pytest.mark.parametrize("codes", [[31, 37, 300, 701, 1023], [1023, 18, 19, 31]])
def test_held_deck_drives_any_code(codes):
    text, _ = held_deck(codes, "h", "n", [])
    assert decoded_codes(text) == codes


def test_held_deck_steps_the_codes():
    codes = [31, 32, 927, 928, 1023]
    text, names = held_deck(codes, "/run/header.spice", "/run/cells.spice",
                            ["/project/spice/regtap.spice", "/project/benches/static.inc"])
    lines = text.splitlines()
    assert lines[:3] == ["* regtap held codes for the model", ".include /run/header.spice",
                         ".include /run/cells.spice"]
    assert lines.index(".param trim=64 cmpen=0") < lines.index(".include /project/benches/static.inc")
    assert ".options klu gminfactor=3" in lines and "vref vref 0 1.2" in lines and "cref vref_in 0 10p" in lines
    assert "rref vref vref_in 10" in lines and not any(line.startswith(".param vdd") for line in lines)

    # each input through 1 kohm, with 5 ns edges
    found = sources(text)
    inputs = [f"sel{segment}" for segment in range(32)] + [f"fine{bit}" for bit in range(5)]
    assert sorted(found) == sorted(inputs)
    assert all(f"r{name} {name}_s {name} 1k" in lines for name in found)
    assert found["sel0"] == [(0, 1.2), (10e-6, 1.2), (pytest.approx(10.005e-6), 0)]
    assert found["sel28"] == [(0, 0), (20e-6, 0), (pytest.approx(20.005e-6), 1.2),
                              (30e-6, 1.2), (pytest.approx(30.005e-6), 0)]
    assert found["sel5"] == [(0.0, 0.0)]

    # decode the inputs at every read time
    reads = [float(line.split("at=")[1]) for line in lines if line.startswith("meas tran held_")]
    assert reads == pytest.approx([9.95e-6, 19.95e-6, 29.95e-6, 39.95e-6, 49.95e-6])
    assert decoded_codes(text) == codes

    # read VOUT less its nominal value at the end and 1 us before
    early = [float(line.split("at=")[1]) for line in lines if line.startswith("meas tran before_")]
    assert early == pytest.approx([time - 1e-6 for time in reads])
    assert "tran 0.5u 5e-05 0 2u" in lines
    assert "let deviation_927 = v(vout) - 2.17265625" in lines
    assert "meas tran held_927 find deviation_927 at=2.995e-05" in lines
    assert "let vout_927 = held_927 + 2.17265625" in lines
    assert "let early_927 = before_927 + 2.17265625" in lines
    assert names == [f"{kind}_{code}" for code in codes for kind in ("vout", "early")]
    assert all(any(name in line.split() for line in lines if line.startswith("print ")) for name in names)


def held_output(volts, drift):
    # ngspice output of the held deck, as printed with numdgt 10
    lines = ["Note: Starting dynamic gmin stepping", "No. of Data Rows : 1234"]
    for code, value in volts.items():
        lines += [f"vout_{code} = {value:.10e}", f"early_{code} = {value - drift.get(code, 0.0):.10e}"]
    return "\n".join(lines + ["Total analysis time (seconds) = 98.1"]) + "\n"


HELD = {31: 0.0726, 32: 0.075, 927: 2.1726, 928: 2.1762, 1023: 2.3976}


def test_held_values_known_answer():
    codes = sorted(HELD)
    _, names = held_deck(codes, "h", "n", [])
    volts, drift = held_tables(read_values(held_output(HELD, {928: -2e-6}), names), codes)
    assert volts == pytest.approx(HELD, abs=1e-12)
    assert drift[928] == pytest.approx(-2e-6, abs=1e-12) and drift[31] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vout_928 = ", "vout_9280 = "),
    lambda text: text.replace("early_31 = ", "early_31 = x"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("early_1023")),
    lambda text: text.replace("vout_32 = 7.5", "vout_32 = 7..5"),
])
def test_held_values_missing_or_garbled_fail(edit):
    codes = sorted(HELD)
    _, names = held_deck(codes, "h", "n", [])
    with pytest.raises(SimulationError):
        read_values(edit(held_output(HELD, {})), names)


def test_bench_reads_the_held_codes(tmp_path, monkeypatch):
    # Boundary 29 a step of 1.5 codes, code 928 drifting -0.3 LSB in its last microsecond
    def simulate(run_dir, name, text, names):
        assert name == "held" and ".options klu" in text
        codes = sorted(int(vector.split("_")[1]) for vector in names if vector.startswith("vout_"))
        assert codes == [31, 32, 927, 928, 1023]
        volts = {code: 1e-3 * code + (0.5e-3 if code >= 928 else 0.0) for code in codes}
        lsb = 992.5e-3 / 992
        output = held_output(volts, {928: -0.3 * lsb, 31: 0.1 * lsb})
        return read_values(output, names)

    monkeypatch.setattr(model_bench, "simulate", simulate)
    dnl, settling = model_bench.transistor_dnl("h", "n", tmp_path, [1, 29])
    assert dnl == pytest.approx({1: 992 / 992.5 - 1, 29: 1.5 * 992 / 992.5 - 1}, abs=1e-9)
    assert settling == pytest.approx(0.3, abs=1e-6)


# leakage

def test_leakage_into_fl_lowers_code_31():
    # Taps 2 to 31 each lose 1 nA into FL at VSS. The unit currents then sum to
    # 32 Itop - 495 I, so tap 1 falls by (30 - 495/32) Ru I and code 31 by 31/32 of that.
    current = 1e-9

    def leakage(lower, upper):
        return (current, current) if lower == 0 and upper >= 2 else (0.0, 0.0)

    shift = leakage_shift(string(switch=1e-6, leakage=leakage))
    assert shift[31] == pytest.approx(-(30 - 495 / 32) * 1000 * current * 31 / 32, rel=1e-6)
    assert shift[32] == pytest.approx(0.0, abs=1e-15)


def test_leakage_body_share_is_lost():
    def leakage(lower, upper):
        return (1e-9, 0.0) if lower == 0 and upper >= 2 else (0.0, 0.0)

    shift = leakage_shift(string(switch=1e-6, leakage=leakage))
    assert shift[31] == pytest.approx(-(30 - 495 / 32) * 1000 * 1e-9 * 31 / 32, rel=1e-6)


# noise and buffer

def test_thermal_noise_of_one_megohm():
    assert thermal_volts(1e6, 27.0) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 1e6 * 99990))
    assert thermal_volts(1e6, 27.0) == pytest.approx(40.71e-6, rel=1e-3)


def test_thevenin_of_a_shorted_coarse_string():
    # Code 528 is the middle of segment 16: two halves of 16 Rf and one switch each, in parallel
    shorted = string([1e-9] * 32, [1e6] * 32, switch=100.0)
    assert thevenin_ohm(shorted, 528) == pytest.approx(8e6 + 50, rel=1e-6)
    assert thevenin_ohm(shorted, 512) == pytest.approx(100 * (32e6 + 100) / (32e6 + 200), rel=1e-6)


def test_output_noise_adds_both_sources_times_gain():
    shorted = string([1e-9] * 32, [1e6] * 32, switch=1e-6)
    source = thermal_volts(8e6, 27.0)
    total, string_noise, ohms = output_noise(shorted, Buffer(IDEAL_BUFFER.transfer, source), 528, 27.0, 0.0)
    assert ohms == pytest.approx(8e6, rel=1e-6)
    assert string_noise == pytest.approx(source, rel=1e-6)
    assert total == pytest.approx(2 * math.sqrt(2) * source, rel=1e-6)


def test_buffer_offset_and_gain():
    buffer = Buffer([(0.0, 0.002), (VREF, 2 * VREF + 0.002)], 0.0)
    assert buffer.offset(0.6) == pytest.approx(0.001)
    assert buffer.vout(0.3) == pytest.approx(0.602)


# draws

def test_percentile_is_nearest_rank():
    values = list(range(1000, 0, -1))
    assert percentile(values, 99.7) == 997
    assert percentile([3.0, 1.0, 2.0], 50) == 2.0


def test_draws_repeat_and_scale_with_sigma():
    base = string()
    first = inl_draws(base, IDEAL_BUFFER, 0.003, 0.0, 20, 7)
    assert first == inl_draws(base, IDEAL_BUFFER, 0.003, 0.0, 20, 7)
    assert inl_draws(base, IDEAL_BUFFER, 0.0, 0.0, 3, 7) == pytest.approx([0.0] * 3, abs=1e-9)
    doubled = inl_draws(base, IDEAL_BUFFER, 0.006, 0.0, 20, 7)
    assert sum(doubled) / sum(first) == pytest.approx(2.0, rel=0.01)


# ngspice output

def test_values_known_answer():
    values = read_values((CASES / "model_dnl_output.txt").read_text(), ["dnl_b1", "dnl_b2", "boundary_dnl_lsb"])
    assert values == {"dnl_b1": pytest.approx(0.029512345678), "dnl_b2": -0.035,
                      "boundary_dnl_lsb": pytest.approx(0.0351)}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("dnl_b2 = -3.5000000000e-02\n", ""),
    lambda text: text.replace("dnl_b2 = -3.5000000000e-02", "dnl_b2 = -3.5000000000e-0z"),
    lambda text: text.replace("dnl_b2 = -3.5000000000e-02", "dnl_b2 = nan"),
    lambda text: "",
])
def test_missing_or_garbled_values_fail(edit):
    text = edit((CASES / "model_dnl_output.txt").read_text())
    with pytest.raises(SimulationError):
        read_values(text, ["dnl_b1", "dnl_b2", "boundary_dnl_lsb"])


@pytest.mark.parametrize("line", ["Error: no such vector vout", "Too few parameters for subcircuit type \"x\"",
                                  "    Simulation interrupted due to error!"])
def test_ngspice_errors_fail(line):
    with pytest.raises(SimulationError):
        check_log(f"Circuit: * deck\n{line}\n")


# netlist and decks

def test_drawn_string_of_the_schematic():
    drawn = drawn_string((ROOT / "spice" / "string_dac.spice").read_text())
    assert drawn.coarse == ["w=3u l=11.3u"] * 32
    assert drawn.fine == ["w=1u l=25.25u"] * 32
    assert drawn.switch_low == drawn.switch_high == ["w=8u l=0.45u ng=1"] * 32
    assert drawn.tree == "w=2u l=0.45u ng=1"


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("xrf31 fh ftap31 vss rhigh w=1u l=25.25u\n", ""),
    lambda text: text.replace("xfh7 tap8 selh7 fh", "xfh7 tap9 selh7 fh"),
    lambda text: text.replace(".ends string_dac", ""),
])
def test_drawn_string_with_a_device_missing_fails(edit):
    with pytest.raises(NetlistError):
        drawn_string(edit((ROOT / "spice" / "string_dac.spice").read_text()))


def test_mismatch_header():
    text = (CASES / "model_header.spice").read_text()
    assert ".lib /kit/models/cornerRES.lib res_bcs_mismatch\n" in mismatch_header(text)
    assert "mos_ss\n" in mismatch_header(text)
    assert mismatch_header(mismatch_header(text)) == mismatch_header(text)
    with pytest.raises(ValueError):
        mismatch_header(text.replace("res_bcs", "nokit"))


def test_shunt_from_the_header():
    assert shunt_ohm((CASES / "model_header.spice").read_text()) == 1e12
    assert shunt_ohm(".options rshunt=2.5meg\n.option seed=1\n") == 2.5e6
    assert shunt_ohm(".option seed=1\n") is None


def switch_values(shunt):
    # 200 ohm on, 1 pA into the upper end and 0.4 pA out of the lower end, plus each node's shunt
    values = {f"i(vdk0_{tap})": -SWITCH_VDS / 200 for tap in range(33)}
    values.update({f"i(vdt{tap})": -SWITCH_VDS / (300 + tap) for tap in range(33)})
    for lower in range(33):
        for upper in range(lower + 1, 33):
            values[f"i(vhi{lower}_{upper})"] = -1e-12 - tap_volts(upper) / shunt
            values[f"i(vlo{lower}_{upper})"] = 0.4e-12 - tap_volts(lower) / shunt
    return values


def test_switch_tables_signs_and_shunt():
    on, tree, off = switch_tables(switch_values(1e12), ["w=8u"], True, 1e12)
    assert on["w=8u"][32] == (pytest.approx(1.2), pytest.approx(200.0))
    assert tree[32][1] == pytest.approx(332.0)
    assert off[(0, 32)] == (pytest.approx(1e-12, abs=1e-18), pytest.approx(0.4e-12, abs=1e-18))
    assert off[(31, 32)] == (pytest.approx(1e-12, abs=1e-18), pytest.approx(0.4e-12, abs=1e-18))
    _, _, unshunted = switch_tables(switch_values(1e12), ["w=8u"], True, None)
    assert unshunted[(0, 32)][0] == pytest.approx(2.2e-12, abs=1e-18)


def test_switch_tables_with_a_value_missing_fail():
    values = switch_values(1e12)
    del values["i(vlo3_17)"]
    with pytest.raises(KeyError):
        switch_tables(values, ["w=8u"], True, 1e12)


# planted fault, simulated

def kit_header(folder):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"),
                ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
    for name, _ in sections:
        assert (models / name).is_file(), f"kit model file missing: {models / name}"
    lines = [f".lib {models / name} {section}" for name, section in sections]
    path = folder / "header.spice"
    path.write_text("* typical\n" + "\n".join(lines) + "\n.temp 27\n.param vdd=3.3\n.param vddl=1.2\n")
    return path


def switch_block_dnl(folder, spice, header, init_dir):
    # Switch block run alone, with textbook units in place of the unit block
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((spice / name).read_text() for name in
                                 ("string_dac.spice", "level_shifter_single.spice", "level_shifter.spice")))
    drawn = drawn_string(netlist.read_text())
    on, _, _, gate = model_bench.measure_switches(drawn, header, netlist, folder, leakage=False, init_dir=init_dir)
    built = model_bench.build_string(drawn, [1000.0] * 32, [37500.0] * 32, on, None)
    return worst_boundary(nominal_dnl(built, IDEAL_BUFFER)), gate


def test_fault_moves_the_model_dnl(tmp_path):
    write_kit_init(tmp_path, os.environ.get("PDK_ROOT", "/opt/pdk"))
    header = kit_header(tmp_path)

    # clean copy
    clean = tmp_path / "clean"
    shutil.copytree(ROOT / "spice", clean / "spice")
    print("model fault test: switch block on the clean shifter", flush=True)
    (boundary, clean_dnl), clean_gate = switch_block_dnl(clean, clean / "spice", header, tmp_path)
    assert clean_gate == pytest.approx(3.3, abs=0.01)
    assert abs(clean_dnl) < 0.1

    # the patch applied to a copy
    faulted = tmp_path / "faulted"
    shutil.copytree(ROOT / "spice", faulted / "spice")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=faulted, check=True)
    print("model fault test: switch block on the patched shifter", flush=True)
    (boundary, faulted_dnl), faulted_gate = switch_block_dnl(faulted, faulted / "spice", header, tmp_path)
    assert faulted_gate == pytest.approx(1.2, abs=0.01)
    assert abs(faulted_dnl) > 0.5
