# Boundary DNL and INL

import math

SEGMENTS = 32
STEPS = 32
FIRST = STEPS - 1
LAST = SEGMENTS * STEPS - 1


def boundary_dnl(volts):
    """DNL of codes 32k - 1 to 32k, k = 1 to 31, against the mean step from code 31 to 1023"""
    lsb = (volts[LAST] - volts[FIRST]) / (LAST - FIRST)
    return {boundary: (volts[STEPS * boundary] - volts[STEPS * boundary - 1]) / lsb - 1
            for boundary in range(1, SEGMENTS)}


def worst_boundary(dnl):
    boundary = max(dnl, key=lambda key: abs(dnl[key]))
    return boundary, dnl[boundary]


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
