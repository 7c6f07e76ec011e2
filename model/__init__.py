# regtap error and noise model

from .buffer import GAIN, Buffer
from .channel import inl_draws, inl_percentile, nominal_dnl, vout_codes
from .linearity import (boundary_dnl, dnl_agreement, endpoint_lsb, held_codes, inl, percentile,
                        worst_boundaries, worst_boundary, worst_inl)
from .netlist import NetlistError, drawn_string
from .ngspice import SimulationError, read_values
from .noise import output_noise, thermal_volts
from .string import (ResistorString, dac_volts, leakage_shift, loading_dnl_lsb,
                     loading_dnl_steps, thevenin_ohm)
from .switch import TapSwitch
