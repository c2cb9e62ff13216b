"""The model's first residue against the transistors' at the same inputs and decisions.

The error is referred to the input, where the first residue has a gain of two, and expressed in
LSB of the 1.6 V full-scale range. The points come from a transient of the drawn core that no model
parameter is taken from.
"""

from dataclasses import dataclass

import numpy as np

from . import converter
from .parameters import MeasurementError, item, number

LSB = 1.6 / 1024


@dataclass
class Point:
    level: float
    d1: int
    transistors: float
    model: float

    @property
    def error_lsb(self):
        return (self.model - self.transistors) / 2 / LSB


def points(parameters, measured):
    rows = item(measured, "agreement", "points")
    if not isinstance(rows, list) or not rows:
        raise MeasurementError("agreement/points is empty")
    levels, decisions, residues = [], [], []
    for index, row in enumerate(rows):
        name = f"agreement/points[{index}]"
        levels.append(number(item(row, "level_v"), f"{name}/level_v"))
        d1 = item(row, "d1")
        if d1 not in (-1, 0, 1):
            raise MeasurementError(f"{name}/d1 is {d1!r}, not -1, 0 or 1")
        decisions.append(d1)
        residues.append(number(item(row, "residue_v"), f"{name}/residue_v"))

    levels = np.array(levels)
    held = converter.sample_and_hold(parameters, levels, np.zeros_like(levels))
    model = converter.first_residue(parameters, held, np.array(decisions))
    return [Point(*values) for values in zip(levels, decisions, residues, model)]


def worst_lsb(rows):
    if not rows:
        raise MeasurementError("no agreement points")
    return max(abs(row.error_lsb) for row in rows)


def lines(rows):
    text = [f"{'input V':>8} {'d1':>3} {'transistors V':>14} {'model V':>10} {'error LSB':>10}"]
    for row in rows:
        text.append(f"{row.level:8.3f} {row.d1:3d} {row.transistors:14.6f} {row.model:10.6f} "
                    f"{row.error_lsb:10.3f}")
    return text
