# Tap switch on and off

from bisect import bisect_right
from dataclasses import dataclass


class Table:
    """Straight lines between the points, the end segments carried on outside them"""

    def __init__(self, points):
        if len(points) < 2:
            raise ValueError("a table needs two points at least")
        self.points = sorted(points)
        self.xs = [point[0] for point in self.points]

    def __call__(self, x):
        index = min(max(bisect_right(self.xs, x), 1), len(self.points) - 1)
        (x0, y0), (x1, y1) = self.points[index - 1], self.points[index]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


@dataclass
class TapSwitch:
    on_points: list
    leakage: dict

    def on_ohm(self, volts):
        return Table(self.on_points)(volts)

    def off_currents(self, lower, upper):
        # Currents into the upper terminal and out of the lower one, between two taps
        return self.leakage[(lower, upper)]

    def worst_leakage(self):
        return max((current for current, _ in self.leakage.values()), default=0.0)
