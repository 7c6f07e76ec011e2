# VOUT of every code, nominal and drawn

import random

from .linearity import boundary_dnl, inl, percentile
from .string import CODES, dac_volts, leakage_shift


def vout_codes(string, buffer, shift=None):
    shift = shift or [0.0] * CODES
    return [buffer.vout(volts + extra) for volts, extra in zip(dac_volts(string), shift)]


def nominal_dnl(string, buffer):
    return boundary_dnl(vout_codes(string, buffer, leakage_shift(string)))


def drawn_units(nominal, sigma, generator):
    return [value * (1 + sigma * generator.gauss(0.0, 1.0)) for value in nominal]


def inl_draws(string, buffer, sigma_coarse, sigma_fine, draws, seed):
    """Worst |INL| over codes 32 to 1023 in each fixed-seed draw of unit mismatch

    The leakage shift is taken once from the nominal string, since mismatch moves the tap
    voltages by far less than the leakage changes over them.
    """
    generator = random.Random(seed)
    shift = leakage_shift(string)
    worst = []
    for _ in range(draws):
        coarse = drawn_units(string.coarse, sigma_coarse, generator)
        fine = drawn_units(string.fine, sigma_fine, generator)
        values = inl(vout_codes(string.with_units(coarse, fine), buffer, shift))
        worst.append(max(abs(value) for value in values.values()))
    return worst


def inl_percentile(string, buffer, sigma_coarse, sigma_fine, draws=1000, seed=1, share=99.7):
    return percentile(inl_draws(string, buffer, sigma_coarse, sigma_fine, draws, seed), share)
