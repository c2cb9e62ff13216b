"""Spectral figures of coherent records of 10-bit codes, and the scoring of coefficients.

Records are coherent, so no window is applied and the fundamental lies in one bin. SFDR takes the
largest spur of any order, and SNDR takes every bin but DC and the fundamental as noise and
distortion.

Every scored record is read three ways: before compensation, after compensation with the fitted
coefficients, and at the floor of the basis and format, which compensates the same decisions with
coefficients fitted by least squares against the record's own input. All three use the quantized
coefficients and the rounded, saturated codes of the logic. The fit never sees the levels below
-0.5 dBFS, so those are judged by how far they fall short of their floor.
"""

from dataclasses import dataclass

import numpy as np

from . import compensation, converter, fit

TEST_BIN = 7863
TEST_LEVEL_DBFS = -0.5
OTHER_LEVELS_DBFS = (-1.0, -3.0, -12.0)
TEST_SEED = 100


@dataclass
class Figures:
    sfdr_dbc: float
    sndr_db: float
    spur_bin: int


@dataclass
class Score:
    level_dbfs: float
    before: Figures
    after: Figures
    floor: Figures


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


def codes(d, quantized=None):
    """Output codes of a record of decisions, compensated when coefficients are given."""
    D = converter.redundant_sum(d)
    if quantized is None:
        return compensation.output_code(D)
    return compensation.output_code(D, compensation.pattern(d), quantized.c_int, quantized.s_int)


def decision_figures(d, bin, quantized):
    """Figures of a record of decisions before and after compensation."""
    return figures(codes(d), bin), figures(codes(d, quantized), bin)


def record_means(d, quantized):
    """Sample-weighted means of the quantized c_p and s_p over a record."""
    c, s = compensation.dequantize(quantized)
    p = compensation.pattern(d)
    return c[p].mean(), s[p].mean()


def floor_figures(d, x, slope, bin, quantized=None):
    """Figures of the record compensated by its own least-squares coefficients, quantized.

    Given the fitted coefficients, the floor takes their mean offset and slope over the record. The
    offset sets where the corrected values fall on the rounding grid, and that alone moves SNDR at
    -12 dBFS by about 0.5 dB and SFDR by a few dB, so floor and fit are compared on the same grid.
    """
    means = (0.0, 0.0) if quantized is None else record_means(d, quantized)
    c, s = fit.floor_coefficients(d, x, slope, means)
    return figures(codes(d, compensation.quantize(c, s)), bin)


def scored_record(parameters, level_dbfs, seed, bin=TEST_BIN):
    """Decisions of a converted test sine, and the input samples and slopes they were made from."""
    x, slope = converter.sine_input(parameters, bin, level_dbfs)
    return converter.sine_record(parameters, bin, level_dbfs, seed), x, slope


def score_records(records, quantized, bin=TEST_BIN):
    """Before, after and floor figures of (level, decisions, input, input slope) records."""
    rows = []
    for level, d, x, slope in records:
        before, after = decision_figures(d, bin, quantized)
        rows.append(Score(level, before, after, floor_figures(d, x, slope, bin, quantized)))
    return rows


def score(parameters, quantized, seed=TEST_SEED):
    """Scores at the test level and the untrained levels, each on a record the fit did not use."""
    records = []
    for index, level in enumerate((TEST_LEVEL_DBFS,) + OTHER_LEVELS_DBFS):
        records.append((level,) + scored_record(parameters, level, seed + index))
    return score_records(records, quantized)


def tone_codes(parameters, quantized, seed=TEST_SEED):
    """Codes (before, after) of the test record at the test level, as scored."""
    d, _, _ = scored_record(parameters, TEST_LEVEL_DBFS, seed)
    return codes(d), codes(d, quantized)


def score_lines(rows):
    lines = [f"{'dBFS':>6} | {'SFDR dBc':^30} | {'SNDR dB':^30}",
             f"{'':>6} | {'before':>6} {'after':>7} {'floor':>7} {'a-f':>7} "
             f"| {'before':>6} {'after':>7} {'floor':>7} {'a-f':>7}"]
    for row in rows:
        sfdr = (row.before.sfdr_dbc, row.after.sfdr_dbc, row.floor.sfdr_dbc)
        sndr = (row.before.sndr_db, row.after.sndr_db, row.floor.sndr_db)
        lines.append(f"{row.level_dbfs:6.1f} | {sfdr[0]:6.2f} {sfdr[1]:7.2f} {sfdr[2]:7.2f} "
                     f"{sfdr[1] - sfdr[2]:+7.2f} | {sndr[0]:6.2f} {sndr[1]:7.2f} {sndr[2]:7.2f} "
                     f"{sndr[1] - sndr[2]:+7.2f}")
    lines.append("a-f: after less floor")
    return lines
