# Boundary DNL and INL

import math

SEGMENTS = 32
STEPS = 32
FIRST = STEPS - 1
LAST = SEGMENTS * STEPS - 1


def endpoint_lsb(volts):
    # Mean step from code 31 to 1023, as the dnl bench takes it
    return (volts[LAST] - volts[FIRST]) / (LAST - FIRST)


def boundary_dnl(volts, boundaries=range(1, SEGMENTS)):
    """DNL of codes 32k - 1 to 32k against the mean step from code 31 to 1023

    volts is indexed by code, so a list of every code or a dict of the held codes will do.
    """
    lsb = endpoint_lsb(volts)
    return {boundary: (volts[STEPS * boundary] - volts[STEPS * boundary - 1]) / lsb - 1
            for boundary in boundaries}


def worst_boundary(dnl):
    boundary = max(dnl, key=lambda key: abs(dnl[key]))
    return boundary, dnl[boundary]


def worst_boundaries(dnl, count, always=()):
    """The count boundaries of largest |DNL|, with those in always added, in ascending order"""
    ranked = sorted(dnl, key=lambda key: (-abs(dnl[key]), key))
    return sorted(set(ranked[:count]) | set(always))


def dnl_agreement(model, transistor):
    """Worst |DNL| of the model against the worst |DNL| of the transistors, over the boundaries of each"""
    return abs(abs(worst_boundary(model)[1]) - abs(worst_boundary(transistor)[1]))


def held_codes(boundaries):
    """Codes 31 and 1023 and both codes of every boundary, in ascending order"""
    codes = {FIRST, LAST}
    for boundary in boundaries:
        if not 1 <= boundary < SEGMENTS:
            raise ValueError(f"no boundary {boundary}")
        codes.update((STEPS * boundary - 1, STEPS * boundary))
    return sorted(codes)


def inl(volts, first=STEPS, last=LAST):
    """INL of codes first to last against the line through both ends, in LSB"""
    lsb = (volts[last] - volts[first]) / (last - first)
    return {code: (volts[code] - volts[first]) / lsb - (code - first)
            for code in range(first, last + 1)}


def worst_inl(volts):
    values = inl(volts)
    code = max(values, key=lambda key: abs(values[key]))
    return code, values[code]


def percentile(values, share):
    # Take the nearest rank, so that the figure is one of the draws
    ordered = sorted(values)
    rank = max(math.ceil(share / 100 * len(ordered)), 1)
    return ordered[rank - 1]
