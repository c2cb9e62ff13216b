"""Spectral figures of coherent records of 10-bit codes, and the scoring of coefficients.

Records are coherent, so no window is applied and the fundamental lies in one bin. SFDR takes the
largest spur of any order, and SNDR takes every bin but DC and the fundamental as noise and
distortion.
"""

from dataclasses import dataclass

import numpy as np

from . import compensation, converter

TEST_BIN = 7863
TEST_LEVEL_DBFS = -0.5
OTHER_LEVELS_DBFS = (-1.0, -3.0, -12.0)
TEST_SEED = 20


@dataclass
class Figures:
    sfdr_dbc: float
    sndr_db: float
    spur_bin: int


def power_spectrum(values):
    values = np.asarray(values, dtype=float)
    return np.abs(np.fft.rfft(values - values.mean())) ** 2


def figures(codes, bin):
    power = power_spectrum(codes)
    signal = power[bin]
    rest = power.copy()
    rest[0] = 0.0
    rest[bin] = 0.0
    spur_bin = int(np.argmax(rest))
    return Figures(
        sfdr_dbc=10 * np.log10(signal / rest[spur_bin]),
        sndr_db=10 * np.log10(signal / rest.sum()),
        spur_bin=spur_bin,
    )


def worst_of(values, higher_is_better=True):
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return min(values) if higher_is_better else max(values)


def decision_figures(d, bin, quantized):
    """Figures of a record of decisions before and after compensation."""
    D = converter.redundant_sum(d)
    p = compensation.pattern(d)
    before = figures(compensation.output_code(D), bin)
    after = figures(compensation.output_code(D, p, quantized.c_int, quantized.s_int), bin)
    return before, after


def record_figures(parameters, quantized, bin, level_dbfs, seed):
    """Figures before and after compensation for one converted sine."""
    d = converter.sine_record(parameters, bin, level_dbfs, seed)
    return decision_figures(d, bin, quantized)


def score(parameters, quantized, seed=TEST_SEED):
    """Test tone and the other levels, as (level, before, after) rows."""
    rows = []
    for index, level in enumerate((TEST_LEVEL_DBFS,) + OTHER_LEVELS_DBFS):
        before, after = record_figures(parameters, quantized, TEST_BIN, level, seed + index)
        rows.append((level, before, after))
    return rows


def score_lines(rows):
    lines = [f"{'dBFS':>6} {'SFDR before':>12} {'SNDR before':>12} {'SFDR after':>11} {'SNDR after':>11}"]
    for level, before, after in rows:
        lines.append(f"{level:6.1f} {before.sfdr_dbc:9.2f} dBc {before.sndr_db:9.2f} dB "
                     f"{after.sfdr_dbc:8.2f} dBc {after.sndr_db:8.2f} dB")
    return lines
