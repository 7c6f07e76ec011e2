# Output noise at one code

import math

from .buffer import GAIN
from .string import thevenin_ohm

BOLTZMANN = 1.380649e-23
LOW_HZ = 10.0
HIGH_HZ = 100e3


def thermal_volts(ohms, celsius, low=LOW_HZ, high=HIGH_HZ):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohms * (high - low))


def output_noise(string, buffer, code, celsius, tree_ohm):
    """VOUT noise from the string's Thevenin resistance and the buffer's input noise

    The tree adds its on switches in series with the selected fine tap. Both sources are
    white across the band, and the loop gain holds the closed-loop gain at 2 up to 100 kHz.
    """
    source_ohm = thevenin_ohm(string, code) + tree_ohm
    string_noise = thermal_volts(source_ohm, celsius)
    total = GAIN * math.hypot(string_noise, buffer.input_noise)
    return total, string_noise, source_ohm
