# Block decks of the model bench

import re
from pathlib import Path

from .netlist import SEGMENTS, STEPS, most_common

VREF = 1.2
MIDSCALE = 512
NOISE_CODE = 528
TRIM_MIDDLE = 64
SWITCH_VDS = 1e-4
MISMATCH_UNITS = 500
LINE_VECTORS = 8


def tap_volts(tap):
    return VREF * tap / SEGMENTS


def code_volts(code):
    return VREF * code / (SEGMENTS * STEPS)


def print_lines(names):
    return [f"print {' '.join(names[start:start + LINE_VECTORS])}"
            for start in range(0, len(names), LINE_VECTORS)]


def deck(title, includes, body, control):
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + body
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def mismatch_header(text):
    # Swap the corner's resistor section for its mismatch twin
    pattern = re.compile(r"(?m)^(\.lib\s+\S+\s+)(res_\w+?)(_mismatch)?\s*$")
    if not pattern.search(text):
        raise ValueError("no res_* section in the model header")
    return pattern.sub(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def shunt_ohm(text):
    # rshunt puts a resistor from every node to ground, also from nodes that a source holds
    values = re.findall(r"(?im)^\.options?\b.*?\brshunt\s*=\s*(\S+)", text)
    return spice_number(values[-1]) if values else None


def header_params(text):
    names = set()
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return names


def units_deck(drawn, header):
    """Every coarse unit at its own tap voltages, every fine unit in segment 16"""
    body = [".options reltol=1e-6 vntol=1e-9"]
    names = []
    for unit, parameters in enumerate(drawn.coarse):
        body += [f"vcu{unit} cu{unit} 0 {tap_volts(unit + 1):.9g}",
                 f"vcl{unit} cl{unit} 0 {tap_volts(unit):.9g}",
                 f"xcu{unit} cu{unit} cl{unit} 0 rppd {parameters}"]
        names.append(f"i(vcu{unit})")
    base = tap_volts(SEGMENTS // 2)
    fine_step = VREF / SEGMENTS / STEPS
    for unit, parameters in enumerate(drawn.fine):
        body += [f"vfu{unit} fu{unit} 0 {base + (unit + 1) * fine_step:.9g}",
                 f"vfl{unit} fl{unit} 0 {base + unit * fine_step:.9g}",
                 f"xfu{unit} fu{unit} fl{unit} 0 rhigh {parameters}"]
        names.append(f"i(vfu{unit})")
    return deck("coarse and fine units", [header], body, ["op"] + print_lines(names)), names


def unit_ohms(values, drawn):
    coarse = [VREF / SEGMENTS / -values[f"i(vcu{unit})"] for unit in range(len(drawn.coarse))]
    fine = [VREF / SEGMENTS / STEPS / -values[f"i(vfu{unit})"] for unit in range(len(drawn.fine))]
    return coarse, fine


def mismatch_deck(drawn, header, count=MISMATCH_UNITS):
    """Copies of the usual coarse and fine unit, each its own instance and draw"""
    coarse = most_common(drawn.coarse)
    fine = most_common(drawn.fine)
    body = [".options reltol=1e-6 vntol=1e-9",
            f"vcoarse coarse 0 {tap_volts(1):.9g}",
            f"vfine fine 0 {VREF / SEGMENTS / STEPS:.9g}"]
    names = []
    for unit in range(count):
        body += [f"vmc{unit} coarse mc{unit} 0", f"xmc{unit} mc{unit} 0 0 rppd {coarse}",
                 f"vmf{unit} fine mf{unit} 0", f"xmf{unit} mf{unit} 0 0 rhigh {fine}"]
        names += [f"i(vmc{unit})", f"i(vmf{unit})"]
    return deck("unit mismatch", [header], body, ["op"] + print_lines(names)), names


def on_switch_rows(body, names, tag, instance, gate, parameters):
    # Add one on switch at every tap voltage, its drain current read
    for tap in range(SEGMENTS + 1):
        low = tap_volts(tap)
        body += [f"vs{tag}{tap} s{tag}{tap} 0 {low:.9g}",
                 f"vd{tag}{tap} d{tag}{tap} 0 {low + SWITCH_VDS:.9g}",
                 f"x{instance}{tap} d{tag}{tap} {gate} s{tag}{tap} 0 sg13_hv_nmos {parameters}"]
        names.append(f"i(vd{tag}{tap})")


def switch_deck(drawn, header, netlist, leakage=True):
    """Tap switches on and off across the taps, gates driven by the select level shifters

    An on switch carries 0.1 mV at each tap voltage. The off grid holds one switch for every
    pair of taps, with its own sources on both ends, so that the current into the upper end
    and out of the lower end are read apart from what leaves through the body.
    """
    body = [".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
            "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}", "vclampb clampb 0 {vdd}",
            "xshift_on vdd vddl 0 vddl 0 clampb gate_on level_shifter_single",
            "xshift_off vdd vddl 0 0 0 clampb gate_off level_shifter_single",
            "xshift_tree vdd vddl 0 vddl 0 clampb tree_on tree_off level_shifter"]
    names = ["v(gate_on)", "v(gate_off)", "v(tree_on)"]
    kinds = sorted(set(drawn.switch_low + drawn.switch_high))
    for kind, parameters in enumerate(kinds):
        on_switch_rows(body, names, f"k{kind}_", f"on{kind}_", "gate_on", parameters)
    on_switch_rows(body, names, "t", "tree", "tree_on", drawn.tree)
    if leakage:
        usual = most_common(drawn.switch_low + drawn.switch_high)
        for lower in range(SEGMENTS + 1):
            for upper in range(lower + 1, SEGMENTS + 1):
                pair = f"{lower}_{upper}"
                body += [f"vhi{pair} hi{pair} 0 {tap_volts(upper):.9g}",
                         f"vlo{pair} lo{pair} 0 {tap_volts(lower):.9g}",
                         f"xoff{pair} hi{pair} gate_off lo{pair} 0 sg13_hv_nmos {usual}"]
                names += [f"i(vhi{pair})", f"i(vlo{pair})"]
    return deck("tap switches", [header, netlist], body, ["op"] + print_lines(names)), names, kinds


def switch_tables(values, kinds, leakage=True, shunt=None):
    on = {parameters: [(tap_volts(tap), SWITCH_VDS / -values[f"i(vdk{kind}_{tap})"])
                       for tap in range(SEGMENTS + 1)]
          for kind, parameters in enumerate(kinds)}
    tree = [(tap_volts(tap), SWITCH_VDS / -values[f"i(vdt{tap})"]) for tap in range(SEGMENTS + 1)]
    off = None
    if leakage:
        conductance = 1 / shunt if shunt else 0.0
        off = {(lower, upper): (-values[f"i(vhi{lower}_{upper})"] - tap_volts(upper) * conductance,
                                values[f"i(vlo{lower}_{upper})"] + tap_volts(lower) * conductance)
               for lower in range(SEGMENTS + 1) for upper in range(lower + 1, SEGMENTS + 1)}
    return on, tree, off


def buffer_deck(header, netlist):
    """Buffer with its feedback, bias and trim at code 64: operating point, noise and transfer"""
    bits = [(TRIM_MIDDLE >> bit) & 1 for bit in range(7)]
    true = " ".join("high" if bit else "low" for bit in bits)
    complement = " ".join("low" if bit else "high" for bit in bits)
    body = ["vvdd vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0",
            f"vdac dac 0 {code_volts(NOISE_CODE):.9g} ac 1",
            "xbias vdd 0 high low ibuf itrim vdd bias",
            f"xtrim vdd 0 itrim {true} {complement} trimp trimn trim_dac",
            "xbuf vdd 0 dac fb vout high ibuf trimp trimn buffer",
            "xfb vout fb 0 feedback",
            "cload vout 0 50p"]
    # sweep the codes 32k and 32k - 1 that the boundaries join, printing each sweep in its own plot
    control = ["op",
               "noise v(vout) vdac dec 20 10 100k",
               "print onoise_total inoise_total",
               "option reltol=1e-6 vntol=1e-9"]
    names = []
    for sweep, start in enumerate((0, STEPS - 1)):
        points = SEGMENTS + 1 - sweep
        control.append(f"dc vdac {code_volts(start):.9g} {VREF:.9g} {VREF / SEGMENTS:.9g}")
        swept = [f"vout_{start + STEPS * point}" for point in range(points)]
        control += [f"let {name} = v(vout)[{point}]" for point, name in enumerate(swept)]
        control += print_lines(swept)
        names += swept
    return deck("buffer with feedback", [header, netlist], body, control), names + ["onoise_total", "inoise_total"]


def buffer_tables(values):
    codes = sorted(int(name[5:]) for name in values if name.startswith("vout_"))
    transfer = [(code_volts(code), values[f"vout_{code}"]) for code in codes]
    return transfer, values["inoise_total"], values["onoise_total"]


def logical_lines(lines):
    # Join continuation lines onto the line that they continue
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def dnl_deck(bench, header, netlist, cells):
    """The transistor dnl bench at this corner, with the header and netlist for its cells

    Includes of listed cells are dropped, others are kept with absolute paths, and any
    parameter that the header sets is taken out of the bench's own .param lines.
    """
    bench = Path(bench).resolve()
    given = header_params(Path(header).read_text())
    cell_files = {f"{cell}.spice" for cell in cells}
    body = []
    for line in logical_lines(bench.read_text().splitlines()[1:]):
        lowered = line.strip().lower()
        if lowered.startswith(".inc"):
            target = (bench.parent / line.split(None, 1)[1].strip().strip("'\"")).resolve()
            if target.name in cell_files and target.parent.name == "spice":
                continue
            if not target.is_file():
                raise ValueError(f"the bench includes {target}, which is missing")
            body.append(f".include {target}")
        elif lowered.startswith(".lib"):
            continue
        elif lowered.startswith(".param"):
            items = re.findall(r"\w+\s*=\s*(?:\{[^}]*\}|[^\s{}]+)", line.strip()[6:])
            if "".join(items).replace(" ", "") != line.strip()[6:].replace(" ", ""):
                raise ValueError(f"cannot read the bench's parameters: {line.strip()}")
            kept = [item for item in items if item.split("=")[0].strip().lower() not in given]
            if kept:
                body.append(".param " + " ".join(kept))
        else:
            body.append(line)
    head = [f"* {bench.stem} bench for the model",
            f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(head + body) + "\n"
