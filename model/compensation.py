"""The compensation stage in the fixed point of the sequencer.

A sample's pattern p is taken from its first three decisions, and its code is

    acc  = ((D + 1024) << 14) + (c_p << 10) + s_p D
    code = (acc + (1 << 14)) >> 15, saturated to 0..1023

which is floor((D + 1024 + c_p + s_p D) / 2 + 1/2), so halves round up. The shift is a floor for
negative values too, as in the logic.

| Coefficient | Width | Fraction bits | Unit | Range |
|---|---|---|---|---|
| c_p | signed 12 | 4 | one LSB of D | -128 to 127.9375 |
| s_p | signed 12 | 14 | none | -0.125 to 0.12494 |
"""

from dataclasses import dataclass

import numpy as np

PATTERNS = 27
WIDTH = 12
C_FRACTION = 4
S_FRACTION = 14
CODE_MAX = 1023


def pattern(d):
    d = np.asarray(d, dtype=np.int64)
    return 9 * (d[:, 0] + 1) + 3 * (d[:, 1] + 1) + (d[:, 2] + 1)


def compensated_value(D, p, c, s):
    """Unrounded compensated sum D + c_p + s_p D, in LSB of D."""
    c = np.asarray(c, dtype=float)
    s = np.asarray(s, dtype=float)
    return D + c[p] + s[p] * D


def output_code(D, p=None, c_int=None, s_int=None):
    """Saturated 10-bit code; without coefficients it is the plain (D + 1024) / 2 rounded half up."""
    D = np.asarray(D, dtype=np.int64)
    acc = (D + 1024) << 14
    if c_int is not None:
        c_int = np.asarray(c_int, dtype=np.int64)
        s_int = np.asarray(s_int, dtype=np.int64)
        acc = acc + (c_int[p] << 10) + s_int[p] * D
    code = (acc + (1 << 14)) >> 15
    return np.clip(code, 0, CODE_MAX)


@dataclass
class Quantized:
    c_int: np.ndarray
    s_int: np.ndarray
    saturated: list

    def load_order(self):
        """Pattern 0..26, c_p then s_p for each, as the coefficient port loads them."""
        return [int(value) for pair in zip(self.c_int, self.s_int) for value in pair]


def quantize_one(values, fraction, name):
    low, high = -(1 << (WIDTH - 1)), (1 << (WIDTH - 1)) - 1
    scaled = np.floor(np.asarray(values, dtype=float) * (1 << fraction) + 0.5)
    saturated = [f"{name}_{index} = {values[index]:.6g} saturates"
                 for index in np.flatnonzero((scaled < low) | (scaled > high))]
    return np.clip(scaled, low, high).astype(np.int64), saturated


def quantize(c, s):
    """Round to nearest (halves up) and saturate to the register range."""
    c_int, c_saturated = quantize_one(c, C_FRACTION, "c")
    s_int, s_saturated = quantize_one(s, S_FRACTION, "s")
    return Quantized(c_int, s_int, c_saturated + s_saturated)


def dequantize(quantized):
    return quantized.c_int / (1 << C_FRACTION), quantized.s_int / (1 << S_FRACTION)
