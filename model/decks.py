# Decks of the model bench

import re

from .buffer import GAIN
from .netlist import SEGMENTS, STEPS, most_common

VREF = 1.2
MIDSCALE = 512
NOISE_CODE = 528
TRIM_MIDDLE = 64
SWITCH_VDS = 1e-4
MISMATCH_UNITS = 500
LINE_VECTORS = 8
FINE_BITS = 5

# held codes on the whole channel
HOLD = 10e-6
EDGE = 5e-9
READ_BEFORE_END = 50e-9
SETTLE_WINDOW = 1e-6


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
            "xbias vdd 0 high ibuf itrim vdd bias",
            f"xtrim vdd 0 high itrim {true} {complement} trimp trimn trim_dac",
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


def hold_plan(codes):
    # Hold every code for 10 us. At 5 us, the dnl bench's hold, VOUT still creeps by a few
    # thousandths of an LSB after a 31-code step.
    return [(index * HOLD, (index + 1) * HOLD) for index in range(len(codes))]


def input_source(name, levels, plan):
    # Drive one logic input at VDDL through 1 kohm, with a 5 ns edge wherever its level changes
    def level(bit):
        return "{vddl}" if bit else "0"

    points = [f"0 {level(levels[0])}"]
    for (start, _), before, after in zip(plan[1:], levels, levels[1:]):
        if before != after:
            points.append(f"{start:.9g} {level(before)} {start + EDGE:.9g} {level(after)}")
    wave = f"pwl({' '.join(points)})" if len(points) > 1 else level(levels[0])
    return [f"v{name} {name}_s 0 {wave}", f"r{name} {name}_s {name} 1k"]


def held_deck(codes, header, netlist, channel):
    """The whole channel holding each code in turn, VOUT read at the end of each hold

    channel lists the channel's own files (regtap.spice and the bench's static controls),
    which go after the parameters that they use. VOUT is also read 1 us earlier, so that
    the bench can show that each code has settled.
    """
    plan = hold_plan(codes)
    body = [f".param trim={TRIM_MIDDLE} cmpen=0",
            "vvdd vdd 0 {vdd}", "vvddl vddl 0 {vddl}",
            f"vref vref 0 {VREF:.9g}", "rref vref vref_in 10", "cref vref_in 0 10p"]

    # step the selects and the fine code
    for segment in range(SEGMENTS):
        body += input_source(f"sel{segment}", [code // STEPS == segment for code in codes], plan)
    for bit in range(FINE_BITS):
        body += input_source(f"fine{bit}", [(code % STEPS) >> bit & 1 for code in codes], plan)
    # gmin steps of 3, as in the whole-channel benches, for KLU
    body += [f".include {path}" for path in channel] + [".options klu gminfactor=3"]

    # read each code at the end of its hold
    control = ["set numdgt=10", "save v(vout)", f"tran 0.5u {plan[-1][1]:.9g} 0 2u"]
    names = []
    for code, (_, end) in zip(codes, plan):
        # Measure VOUT less its nominal value and add that back, because meas keeps only 7 digits
        read = end - READ_BEFORE_END
        nominal = f"{GAIN * code_volts(code):.10g}"
        control += [f"let deviation_{code} = v(vout) - {nominal}",
                    f"meas tran held_{code} find deviation_{code} at={read:.9g}",
                    f"meas tran before_{code} find deviation_{code} at={read - SETTLE_WINDOW:.9g}",
                    f"let vout_{code} = held_{code} + {nominal}",
                    f"let early_{code} = before_{code} + {nominal}"]
        names += [f"vout_{code}", f"early_{code}"]
    control += print_lines(names) + ["rusage all"]
    return deck("regtap held codes for the model", [header, netlist], body, control), names


def held_tables(values, codes):
    """VOUT of each held code, and its change over the last microsecond of the hold"""
    volts = {code: values[f"vout_{code}"] for code in codes}
    drift = {code: values[f"vout_{code}"] - values[f"early_{code}"] for code in codes}
    return volts, drift
