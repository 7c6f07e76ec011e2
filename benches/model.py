#!/usr/bin/env python3
# Error and noise model against the transistors

import os
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import (GAIN, Buffer, NetlistError, ResistorString, SimulationError, TapSwitch,  # noqa: E402
                   boundary_dnl, dnl_agreement, drawn_string, endpoint_lsb, held_codes, inl_draws,
                   leakage_shift, nominal_dnl, output_noise, percentile, read_values, vout_codes,
                   worst_boundaries, worst_boundary, worst_inl)
from model import decks  # noqa: E402
from model.ngspice import run  # noqa: E402

CHANNEL = [ROOT / "spice" / "regtap.spice", ROOT / "benches" / "static.inc"]
COMPARED = 6
LEAKAGE_BOUNDARY = 1
DRAWS = 1000
DRAW_SEED = 1
TREE_LEVELS = 5


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def simulate(run_dir, name, text, names, init_dir=None):
    # Write one deck, run it alone and read every value it must print
    deck = Path(run_dir) / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running ngspice on {deck.name}", flush=True)
    output = run(deck, init_dir)
    return read_values(output, names)


def measure_units(drawn, header, run_dir, init_dir=None):
    text, names = decks.units_deck(drawn, header)
    return decks.unit_ohms(simulate(run_dir, "units", text, names, init_dir), drawn)


def measure_mismatch(drawn, header, run_dir, init_dir=None):
    mismatch = Path(run_dir) / "header_mismatch.spice"
    mismatch.write_text(decks.mismatch_header(Path(header).read_text()))
    text, names = decks.mismatch_deck(drawn, mismatch)
    values = simulate(run_dir, "mismatch", text, names, init_dir)
    coarse = [1 / values[name] for name in names if name.startswith("i(vmc")]
    fine = [1 / values[name] for name in names if name.startswith("i(vmf")]
    return (statistics.stdev(coarse) / statistics.mean(coarse),
            statistics.stdev(fine) / statistics.mean(fine))


def measure_switches(drawn, header, netlist, run_dir, leakage=True, init_dir=None):
    text, names, kinds = decks.switch_deck(drawn, header, netlist, leakage)
    values = simulate(run_dir, "switches", text, names, init_dir)
    shunt = decks.shunt_ohm(Path(header).read_text())
    on, tree, off = decks.switch_tables(values, kinds, leakage, shunt)
    return on, tree, off, values["v(gate_on)"]


def measure_buffer(header, netlist, run_dir, init_dir=None):
    text, names = decks.buffer_deck(header, netlist)
    transfer, input_noise, output_noise_volts = decks.buffer_tables(
        simulate(run_dir, "buffer", text, names, init_dir))
    return Buffer(transfer, input_noise), output_noise_volts


def build_string(drawn, coarse, fine, on, off):
    """Units as measured, each switch at the tap voltage that it passes"""
    low = [TapSwitch(on[kind], {}).on_ohm(decks.tap_volts(segment))
           for segment, kind in enumerate(drawn.switch_low)]
    high = [TapSwitch(on[kind], {}).on_ohm(decks.tap_volts(segment + 1))
            for segment, kind in enumerate(drawn.switch_high)]
    leakage = TapSwitch([], off).off_currents if off is not None else None
    return ResistorString(decks.VREF, coarse, fine, low, high, leakage)


def transistor_dnl(header, netlist, run_dir, boundaries):
    """DNL at the given boundaries from the whole channel, with the largest settling drift in LSB"""
    codes = held_codes(boundaries)
    text, names = decks.held_deck(codes, header, netlist, CHANNEL)
    volts, drift = decks.held_tables(simulate(run_dir, "held", text, names), codes)
    settling = max(abs(value) for value in drift.values()) / endpoint_lsb(volts)
    return boundary_dnl(volts, boundaries), settling


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    run_dir = Path(environment("SIGNOFF_DIR")).resolve()
    celsius = float(environment("SIGNOFF_TEMP"))
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, reading {netlist.name}", flush=True)

    try:
        # run the blocks
        drawn = drawn_string(netlist.read_text())
        coarse, fine = measure_units(drawn, header, run_dir)
        sigma_coarse, sigma_fine = measure_mismatch(drawn, header, run_dir)
        on, tree, off, gate = measure_switches(drawn, header, netlist, run_dir)
        buffer, buffer_noise = measure_buffer(header, netlist, run_dir)

        # compute the model figures
        string = build_string(drawn, coarse, fine, on, off)
        print("model: computing every code and the mismatch draws", flush=True)
        dnl = nominal_dnl(string, buffer)
        model_boundary, model_worst = worst_boundary(dnl)
        unleaked = boundary_dnl(vout_codes(string, buffer))
        leak_effect = max(abs(dnl[key] - unleaked[key]) for key in dnl)
        inl_code, inl_nominal = worst_inl(vout_codes(string, buffer, leakage_shift(string)))
        draws = inl_draws(string, buffer, sigma_coarse, sigma_fine, DRAWS, DRAW_SEED)
        inl_drawn = percentile(draws, 99.7)
        (run_dir / "inl_draws.txt").write_text("".join(f"{value:.6g}\n" for value in draws))
        tree_ohm = TREE_LEVELS * TapSwitch(tree, {}).on_ohm(decks.code_volts(decks.NOISE_CODE))
        noise, string_noise, source_ohm = output_noise(string, buffer, decks.NOISE_CODE, celsius, tree_ohm)
        midscale = decks.code_volts(decks.MIDSCALE)

        figures = {
            "ru_ohm": statistics.mean(coarse),
            "rf_ohm": statistics.mean(fine),
            "ru_sigma_pct": 100 * sigma_coarse,
            "rf_sigma_pct": 100 * sigma_fine,
            "gate_on_v": gate,
            "rsw_tap0_ohm": string.switch_low[0],
            "rsw_tap32_ohm": string.switch_high[-1],
            "ioff_na": 1e9 * TapSwitch([], off).worst_leakage(),
            "leakage_dnl_lsb": leak_effect,
            "offset_mv": 1e3 * buffer.offset(midscale),
            "model_dnl_lsb": abs(model_worst),
            "model_worst_boundary": model_boundary,
            "inl_nominal_lsb": abs(inl_nominal),
            "inl_nominal_code": inl_code,
            "inl_lsb": inl_drawn,
            "source_kohm": source_ohm / 1e3,
            "string_noise_uv": 1e6 * GAIN * string_noise,
            "buffer_noise_uv": 1e6 * buffer_noise,
        }
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
        print("model: vout_noise_uv below is an estimate beside noise.vout_noise_uv from .noise", flush=True)
        print(f"vout_noise_uv = {1e6 * noise:.6g}", flush=True)

        # choose the boundaries before the transistors run
        compared = worst_boundaries(dnl, COMPARED, [LEAKAGE_BOUNDARY])
        print(f"model: boundaries compared {', '.join(str(boundary) for boundary in compared)}", flush=True)

        # hold their codes on the transistors at the same corner
        transistor, settling = transistor_dnl(header, netlist, run_dir, compared)
    except (NetlistError, SimulationError, ValueError, ZeroDivisionError) as error:
        fail(str(error))

    for boundary in compared:
        print(f"model_dnl_b{boundary} = {dnl[boundary]:.6g}")
        print(f"transistor_dnl_b{boundary} = {transistor[boundary]:.6g}")
    transistor_boundary, transistor_worst = worst_boundary(transistor)
    print(f"transistor_settling_lsb = {settling:.6g}")
    print(f"transistor_dnl_lsb = {abs(transistor_worst):.6g}")
    print(f"transistor_worst_boundary = {transistor_boundary}")
    print(f"dnl_agreement_lsb = {dnl_agreement(dnl, transistor):.6g}")


if __name__ == "__main__":
    main()
