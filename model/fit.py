"""Fit of the compensation coefficients by pseudo-inverse.

The compensated value of a sample is D + c_p + s_p D, so it is linear in the 54 coefficients. For
every training record the FFT of each basis column (the indicator of pattern p, and D on pattern p)
is taken at harmonics 2 to 20 of the record's tone, folded into the first Nyquist zone, and the
real and imaginary parts of all records are stacked into one system whose least-squares solution
cancels those harmonics of D. This is the non-iterative basis-function calibration of the thesis
Error Compensation in Pipeline A/D Converters (sections 3.2 to 3.4) with one constant and one slope
per pattern of the first three decisions.

A memoryless error gives the same harmonics at every coherent frequency, so the harmonics alone
leave many directions unseen. The system therefore also asks for a continuous corrected transfer.
The pattern index orders the patterns along the input (d1, then d2, then d3 rise with it), so two
reached patterns that follow each other in index share an edge. On that edge the lower pattern's
value of D (top) and the upper pattern's (bottom) belong to the same input, and

    top + c_lower + s_lower top = bottom + c_upper + s_upper bottom

is added as an equation, weighted by CONTINUITY_WEIGHT times the record length, which makes a
step of one LSB of D cost as much as a harmonic of one LSB amplitude in one record. Both values
are needed to a fraction of a code. Taken as the last code that each pattern reaches, they are
each up to half a code out, and those errors add up along the edges to about 2 LSB of D in the
coefficients, so each is read from how full its last code is.

Two hazards shape the solution. A constant common to every c_p is DC and the harmonics cannot see
it, and s_p = -1 on every pattern cancels the signal along with its harmonics. The sample-weighted
means of c_p and of s_p are therefore held at zero as exact constraints, and a fit that still moves
the fundamental of any record by more than 0.1 dB raises FitError. The model bench passes no limit
and prints the move instead, so that a row judges it and the other figures of the run still print. Patterns that no record reaches
have no columns and keep zero coefficients. The columns are scaled to unit norm, and singular values
below the relative cut-off times the largest are dropped from the pseudo-inverse.

The floor of the basis and format comes from the same basis fitted by least squares against the
input that a record was made from, with the means of c_p and s_p held at given values. A free
gain, offset and slope term of that input are fitted with it, because the sample-and-hold delays
the input by about its time constant, and a delay is no error of the basis to correct. A pattern that spans fewer than
FLOOR_SLOPE_SPAN codes of D in the record keeps s_p at zero, because a slope fitted over a few
codes follows their rounding and saturates.
"""

from dataclasses import dataclass

import numpy as np

from . import compensation, converter

TRAINING_BINS = (101, 499, 1201, 2003, 3001, 4001, 5003, 6007, 7001, 8009)
TRAINING_LEVELS_DBFS = (-0.5, -6.0)
HARMONICS = tuple(range(2, 21))
RELATIVE_CUTOFF = 3e-3
CONTINUITY_WEIGHT = 0.5
EDGE_CODES = 8
FLOOR_SLOPE_SPAN = 16
FUNDAMENTAL_LIMIT_DB = 0.1


class FitError(Exception):
    pass


@dataclass
class Record:
    d: np.ndarray
    bin: int
    level_dbfs: float = float("nan")


@dataclass
class Fit:
    c: np.ndarray
    s: np.ndarray
    reached: np.ndarray
    rank: int
    unknowns: int
    cutoff: float
    relative_cutoff: float
    singular_values: np.ndarray
    fundamental_change_db: float
    edges: int = 0
    continuity_weight: float = 0.0

    def summary_lines(self):
        return [
            f"patterns reached: {self.reached.size} of {compensation.PATTERNS}",
            f"fit rank: {self.rank} of {self.unknowns} free unknowns "
            f"(54 coefficients, two mean constraints, unreached patterns held at zero)",
            f"continuity equations: {self.edges} (weight {self.continuity_weight:g} of the record length)",
            f"singular-value cut-off: {self.cutoff:.3e} ({self.relative_cutoff:g} of the largest, "
            f"{self.singular_values[0]:.3e})",
            f"largest move of a fundamental: {self.fundamental_change_db:+.4f} dB",
        ]


def training_records(parameters, seed=1):
    records = []
    for level in TRAINING_LEVELS_DBFS:
        for bin in TRAINING_BINS:
            d = converter.sine_record(parameters, bin, level, seed + len(records))
            records.append(Record(d, bin, level))
    return records


def harmonic_bins(bin, samples):
    bins = []
    for h in HARMONICS:
        folded = (h * bin) % samples
        folded = min(folded, samples - folded)
        if folded not in (0, bin):
            bins.append(folded)
    return np.array(bins)


def basis(D, p, reached):
    columns = np.zeros((reached.size * 2, D.size))
    for index, pattern in enumerate(reached):
        on = p == pattern
        columns[index, on] = 1.0
        columns[reached.size + index, on] = D[on]
    return columns


def edge_value(codes, extreme, inward):
    """Value of D where a pattern ends, to a fraction of a code, from the fill of its last code.

    The last code of a pattern is cut by the edge, so it holds only part of the samples that a
    whole code there would. The whole count comes from a line through the counts of the next
    EDGE_CODES codes inwards, evaluated at the last code. A pattern without that many whole codes
    ends at its last code.
    """
    neighbours = extreme + inward * np.arange(1, EDGE_CODES + 1)
    counts = np.array([np.count_nonzero(codes == code) for code in neighbours], dtype=float)
    if np.count_nonzero(counts) < EDGE_CODES:
        return float(extreme)
    slope, intercept = np.polyfit(neighbours, counts, 1)
    whole = slope * extreme + intercept
    if whole <= 0:
        return float(extreme)
    fill = min(np.count_nonzero(codes == extreme) / whole, 1.0)
    return extreme + inward * (0.5 - fill)


def edges(D, p, reached):
    """(lower, upper, top, bottom) for each pair of reached patterns adjacent along the input."""
    rows = []
    for lower, upper in zip(reached[:-1], reached[1:]):
        below, above = D[p == lower], D[p == upper]
        rows.append((lower, upper, edge_value(below, below.max(), -1), edge_value(above, above.min(), 1)))
    return rows


def mean_constraints(weights, unknowns):
    """Rows that hold the weighted means of c and of s at zero, over (c, s, other unknowns)."""
    L = weights.size
    C = np.zeros((2, unknowns))
    C[0, :L] = weights
    C[1, L:2 * L] = weights
    return C


def null_space(C):
    _, _, Vt = np.linalg.svd(C)
    return Vt[C.shape[0]:].T


def fit(records, relative_cutoff=RELATIVE_CUTOFF, continuity_weight=CONTINUITY_WEIGHT,
        fundamental_limit_db=FUNDAMENTAL_LIMIT_DB):
    if not records:
        raise FitError("no training records")

    # patterns that the records reach
    sums = [converter.redundant_sum(record.d) for record in records]
    patterns = [compensation.pattern(record.d) for record in records]
    counts = np.bincount(np.concatenate(patterns), minlength=compensation.PATTERNS)
    reached = np.flatnonzero(counts)
    L = reached.size
    index = {pattern: position for position, pattern in enumerate(reached)}

    # harmonics of every basis column and of D
    rows, targets = [], []
    for record, D, p in zip(records, sums, patterns):
        bins = harmonic_bins(record.bin, D.size)
        B = np.fft.rfft(basis(D, p, reached), axis=1)[:, bins].T
        Y = np.fft.rfft(D.astype(float))[bins]
        rows += [B.real, B.imag]
        targets += [-Y.real, -Y.imag]

    # continuity of the corrected transfer at the edges between patterns
    boundaries = edges(np.concatenate(sums), np.concatenate(patterns), reached)
    weight = continuity_weight * max(D.size for D in sums)
    if boundaries and weight > 0:
        K = np.zeros((len(boundaries), 2 * L))
        k = np.zeros(len(boundaries))
        for row, (lower, upper, top, bottom) in enumerate(boundaries):
            K[row, index[lower]] = 1.0
            K[row, index[upper]] = -1.0
            K[row, L + index[lower]] = top
            K[row, L + index[upper]] = -bottom
            k[row] = bottom - top
        rows.append(weight * K)
        targets.append(weight * k)
    M = np.vstack(rows)
    y = np.concatenate(targets)

    # scaled columns, mean constraints as a null space
    scale = np.linalg.norm(M, axis=0)
    scale[scale == 0] = 1.0
    M = M / scale
    N = null_space(mean_constraints(counts[reached].astype(float), 2 * L) / scale)

    # pseudo-inverse with a cut-off
    U, sigma, Vt = np.linalg.svd(M @ N, full_matrices=False)
    cutoff = relative_cutoff * sigma[0]
    keep = sigma > cutoff
    z = Vt[keep].T @ ((U[:, keep].T @ y) / sigma[keep])
    alpha = (N @ z) / scale

    c = np.zeros(compensation.PATTERNS)
    s = np.zeros(compensation.PATTERNS)
    c[reached] = alpha[:L]
    s[reached] = alpha[L:]

    # fundamental check
    worst = 0.0
    for record, D, p in zip(records, sums, patterns):
        before = np.abs(np.fft.rfft(D.astype(float))[record.bin])
        after = np.abs(np.fft.rfft(compensation.compensated_value(D, p, c, s))[record.bin])
        change = 20 * np.log10(after / before)
        if abs(change) > abs(worst):
            worst = change
    if fundamental_limit_db is not None and abs(worst) > fundamental_limit_db:
        raise FitError(f"the fit moves a fundamental by {worst:+.3f} dB, more than "
                       f"{fundamental_limit_db} dB")

    return Fit(c, s, reached, int(keep.sum()), N.shape[1], cutoff, relative_cutoff, sigma, worst,
               len(boundaries) if weight > 0 else 0, continuity_weight)


def floor_coefficients(d, x, slope, means=(0.0, 0.0)):
    """Coefficients of one record fitted by least squares against the input it was made from.

    means gives the sample-weighted means of c_p and s_p over the record, so that a floor can sit
    at the same offset and slope as the coefficients it is compared with.
    """
    D = converter.redundant_sum(d)
    p = compensation.pattern(d)
    counts = np.bincount(p, minlength=compensation.PATTERNS)
    reached = np.flatnonzero(counts)
    L = reached.size

    # D + c_p + s_p D = a x + a' x' + b, with a, a' and b free
    G = np.vstack([basis(D, p, reached), -np.asarray(x, dtype=float), -np.asarray(slope, dtype=float),
                   -np.ones(D.size)]).T
    scale = np.linalg.norm(G, axis=0)
    scale[scale == 0] = 1.0
    G = G / scale
    C = mean_constraints(counts[reached] / D.size, 2 * L + 3)
    m = np.array(means, dtype=float)

    # no slope where a pattern spans too few codes to define one
    for index, pattern in enumerate(reached):
        if np.ptp(D[p == pattern]) < FLOOR_SLOPE_SPAN:
            row = np.zeros((1, C.shape[1]))
            row[0, L + index] = 1.0
            C = np.vstack([C, row])
            m = np.append(m, 0.0)

    C = C / scale
    particular = np.linalg.pinv(C) @ m
    N = null_space(C)
    z, *_ = np.linalg.lstsq(G @ N, -D.astype(float) - G @ particular, rcond=None)
    alpha = (particular + N @ z) / scale

    c = np.zeros(compensation.PATTERNS)
    s = np.zeros(compensation.PATTERNS)
    c[reached] = alpha[:L]
    s[reached] = alpha[L:2 * L]
    return c, s
