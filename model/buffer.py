# Output buffer with its feedback

from dataclasses import dataclass

from .switch import Table

GAIN = 2.0


@dataclass
class Buffer:
    transfer: list
    input_noise: float

    def __post_init__(self):
        self.table = Table(self.transfer)

    def vout(self, volts):
        return self.table(volts)

    def offset(self, volts):
        # Input-referred, against the gain of the feedback ratio
        return self.vout(volts) / GAIN - volts
