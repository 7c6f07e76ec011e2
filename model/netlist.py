# Devices of the drawn string

import re
from dataclasses import dataclass

SEGMENTS = 32
STEPS = 32


class NetlistError(Exception):
    pass


def subckt_lines(text, name):
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == name if len(lowered.split()) > 1 else False
            continue
        if not inside:
            continue
        if lowered.startswith(".ends"):
            return lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    raise NetlistError(f"no complete subcircuit {name} in the netlist")


def split_device(line, models):
    # Terminals come before the model name, parameters after it
    tokens = line.split()
    for index, token in enumerate(tokens[1:], start=1):
        if token.lower() in models:
            nodes = [node.lower() for node in tokens[1:index]]
            return tokens[0], nodes, token.lower(), " ".join(tokens[index + 1:])
    return None


def coarse_node(tap):
    return {0: "vss", SEGMENTS: "vref"}.get(tap, f"tap{tap}")


def fine_node(tap):
    return {0: "fl", STEPS: "fh"}.get(tap, f"ftap{tap}")


@dataclass
class DrawnString:
    coarse: list
    fine: list
    switch_low: list
    switch_high: list
    tree: str


def drawn_string(text):
    coarse_index = {frozenset((coarse_node(k), coarse_node(k + 1))): k for k in range(SEGMENTS)}
    fine_index = {frozenset((fine_node(m), fine_node(m + 1))): m for m in range(STEPS)}
    coarse = [None] * SEGMENTS
    fine = [None] * STEPS
    low = [None] * SEGMENTS
    high = [None] * SEGMENTS
    tree = []

    # sort each device into its place
    for line in subckt_lines(text, "string_dac"):
        device = split_device(line, {"rppd", "rhigh", "sg13_hv_nmos"})
        if device is None:
            continue
        name, nodes, model, parameters = device
        if model in ("rppd", "rhigh"):
            ends = frozenset(nodes[:2])
            places, index = (coarse, coarse_index) if model == "rppd" else (fine, fine_index)
            if ends in index:
                if places[index[ends]] is not None:
                    raise NetlistError(f"two {model} units across {' and '.join(sorted(ends))}")
                places[index[ends]] = parameters
            continue
        gate = nodes[1]
        selected = re.fullmatch(r"selh(\d+)", gate)
        if selected:
            segment = int(selected.group(1))
            channel = {nodes[0], nodes[2]}
            if channel == {coarse_node(segment), "fl"}:
                low[segment] = parameters
            elif channel == {coarse_node(segment + 1), "fh"}:
                high[segment] = parameters
            else:
                raise NetlistError(f"tap switch {name} joins {' and '.join(sorted(channel))}")
        elif re.fullmatch(r"fineh(b)?\d", gate):
            tree.append(parameters)

    # check that every place is filled
    for label, places in (("coarse unit", coarse), ("fine unit", fine),
                          ("FL tap switch", low), ("FH tap switch", high)):
        empty = [str(index) for index, value in enumerate(places) if value is None]
        if empty:
            raise NetlistError(f"no {label} at {', '.join(empty)} in string_dac")
    if len(tree) != 62:
        raise NetlistError(f"the fine tree holds {len(tree)} switches, not 62")
    return DrawnString(coarse, fine, low, high, tree[0])


def most_common(values):
    return max(set(values), key=values.count)
