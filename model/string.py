# Segmented string with a loaded fine segment

from dataclasses import dataclass, replace
from itertools import accumulate

SEGMENTS = 32
STEPS = 32
CODES = SEGMENTS * STEPS


@dataclass
class ResistorString:
    vref: float
    coarse: list
    fine: list
    switch_low: list
    switch_high: list
    leakage: object = None

    @property
    def fine_total(self):
        return sum(self.fine)

    def with_units(self, coarse, fine):
        return replace(self, coarse=list(coarse), fine=list(fine))


def loading_dnl_steps(unit, switch, fine_total):
    """Boundary step over the loaded fine step, less one

    Code 32k - 1 lies one fine unit and Rsw_H below tap k, and code 32k lies Rsw_L above it.
    With equal units the segment current through the fine string is I Ru / (Ru + Rfine + 2 Rsw),
    so the fine step is I Ru Rf / (Ru + Rfine + 2 Rsw) and the boundary step is
    I Ru (Ru + Rf + 2 Rsw) / (Ru + Rfine + 2 Rsw). Their ratio is 1 + 32 (Ru + 2 Rsw) / Rfine.
    """
    return STEPS * (unit + 2 * switch) / fine_total


def loading_dnl_lsb(unit, switch, fine_total):
    """The same boundary against the endpoint LSB, (V(1023) - V(31)) / 992

    Codes 31 and 1023 both lie on a loaded segment at fine tap 31, so their difference is
    31 unloaded units and the endpoint LSB is I Ru / 32. The boundary DNL is then
    32 (Ru + Rf + 2 Rsw) / (Ru + Rfine + 2 Rsw) - 1 = 31 (Ru + 2 Rsw) / (Rfine + Ru + 2 Rsw).
    """
    return (SEGMENTS - 1) * (unit + 2 * switch) / (fine_total + unit + 2 * switch)


def segment_volts(string, segment, coarse_sums=None, fine_sums=None):
    """DAC voltage at the 32 fine taps of one selected segment, without leakage"""
    coarse_sums = coarse_sums or [0.0] + list(accumulate(string.coarse))
    fine_sums = fine_sums or [0.0] + list(accumulate(string.fine))
    unit = string.coarse[segment]
    switch_low = string.switch_low[segment]
    load = switch_low + fine_sums[-1] + string.switch_high[segment]

    # shunt unit k with the fine string through both switches
    shunted = unit * load / (unit + load)
    current = string.vref / (coarse_sums[-1] - unit + shunted)
    tap = current * coarse_sums[segment]
    fine_current = current * shunted / load

    return [tap + fine_current * (switch_low + fine_sums[step]) for step in range(STEPS)]


def dac_volts(string):
    coarse_sums = [0.0] + list(accumulate(string.coarse))
    fine_sums = [0.0] + list(accumulate(string.fine))
    volts = []
    for segment in range(SEGMENTS):
        volts += segment_volts(string, segment, coarse_sums, fine_sums)
    return volts


def solve(matrix, rhs):
    # Eliminate with partial pivoting, then substitute back
    size = len(rhs)
    rows = [row[:] + [value] for row, value in zip(matrix, rhs)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise ZeroDivisionError("singular nodal matrix")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        lead = rows[column]
        for row in rows[column + 1:]:
            factor = row[column] / lead[column]
            if factor:
                for index in range(column, size + 1):
                    row[index] -= factor * lead[index]
    result = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows[column][index] * result[index] for index in range(column + 1, size))
        result[column] = (rows[column][size] - known) / rows[column][column]
    return result


def node_volts(resistors, injections, nodes):
    """Nodal analysis with every node not in nodes held at zero"""
    index = {node: position for position, node in enumerate(nodes)}
    matrix = [[0.0] * len(nodes) for _ in nodes]
    for first, second, ohms in resistors:
        conductance = 1.0 / ohms
        for node, other in ((first, second), (second, first)):
            if node in index:
                matrix[index[node]][index[node]] += conductance
                if other in index:
                    matrix[index[node]][index[other]] -= conductance
    rhs = [0.0] * len(nodes)
    for node, current in injections.items():
        if node in index:
            rhs[index[node]] += current
    return dict(zip(nodes, solve(matrix, rhs)))


def segment_network(string, segment):
    # Join the coarse units, the two on switches and the fine string as one resistor
    resistors = [(f"tap{tap}", f"tap{tap + 1}", string.coarse[tap]) for tap in range(SEGMENTS)]
    resistors += [(f"tap{segment}", "fl", string.switch_low[segment]),
                  ("fl", "fh", string.fine_total),
                  ("fh", f"tap{segment + 1}", string.switch_high[segment])]
    nodes = [f"tap{tap}" for tap in range(1, SEGMENTS)] + ["fl", "fh"]
    return resistors, nodes


def leakage_injections(string, segment):
    """Currents of the 62 off tap switches into the string nodes

    FL switch i joins tap i to FL, which sits at tap k, and FH switch i joins tap i + 1 to FH,
    which sits at tap k + 1. Each off switch takes its current out of the upper node and gives
    back what did not leave through its body to VSS. Taps 0 and 32 are held by VSS and VREF.
    """
    injections = {}

    def add(node, current):
        injections[node] = injections.get(node, 0.0) + current

    for switch in range(SEGMENTS):
        if switch == segment:
            continue
        for tap, bus, bus_tap in ((switch, "fl", segment), (switch + 1, "fh", segment + 1)):
            if tap == bus_tap:
                continue
            lower, upper = sorted((tap, bus_tap))
            into_upper, out_of_lower = string.leakage(lower, upper)
            upper_node, lower_node = (f"tap{tap}", bus) if tap > bus_tap else (bus, f"tap{tap}")
            add(upper_node, -into_upper)
            add(lower_node, out_of_lower)
    return injections


def leakage_shift(string):
    """Change of every code's DAC voltage from off-switch leakage, by superposition"""
    if string.leakage is None:
        return [0.0] * CODES
    fine_sums = [0.0] + list(accumulate(string.fine))
    shift = []
    for segment in range(SEGMENTS):
        resistors, nodes = segment_network(string, segment)
        volts = node_volts(resistors, leakage_injections(string, segment), nodes)
        low, high = volts["fl"], volts["fh"]
        shift += [low + (high - low) * fine_sums[step] / fine_sums[-1] for step in range(STEPS)]
    return shift


def thevenin_ohm(string, code):
    """Resistance of the string seen from the selected fine tap"""
    segment, step = divmod(code, STEPS)
    resistors, nodes = segment_network(string, segment)
    below = sum(string.fine[:step])
    if step == 0:
        tap = "fl"
    else:
        resistors = [resistor for resistor in resistors if resistor[:2] != ("fl", "fh")]
        resistors += [("fl", "ftap", below), ("ftap", "fh", string.fine_total - below)]
        nodes = nodes + ["ftap"]
        tap = "ftap"
    return node_volts(resistors, {tap: 1.0}, nodes)[tap]
