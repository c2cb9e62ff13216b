"""Fit of the compensation coefficients by pseudo-inverse.

The compensated value of a sample is D + c_p + s_p D, so it is linear in the 54 coefficients. For
every training record the FFT of each basis column (the indicator of pattern p, and D on pattern p)
is taken at harmonics 2 to 20 of the record's tone, folded into the first Nyquist zone, and the
real and imaginary parts of all records are stacked into one system whose least-squares solution
cancels those harmonics of D. This is the non-iterative basis-function calibration of the thesis
Error Compensation in Pipeline A/D Converters (sections 3.2 to 3.4) with one constant and one slope
per pattern of the first three decisions.

Two hazards shape the solution. A constant common to every c_p is DC and the harmonics cannot see
it, and s_p = -1 on every pattern cancels the signal along with its harmonics. The sample-weighted
means of c_p and of s_p are therefore held at zero as exact constraints, and a fit that still moves
the fundamental of any record by more than 0.1 dB raises FitError. Patterns that no record reaches
have no columns and keep zero coefficients. The columns are scaled to unit norm, and singular values
below the relative cut-off times the largest are dropped from the pseudo-inverse.
"""

from dataclasses import dataclass

import numpy as np

from . import compensation, converter

TRAINING_BINS = (101, 499, 1201, 2003, 3001, 4001, 5003, 6007, 7001, 8009)
TRAINING_LEVELS_DBFS = (-0.5, -6.0)
HARMONICS = tuple(range(2, 21))
RELATIVE_CUTOFF = 1e-2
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
    singular_values: np.ndarray
    fundamental_change_db: float

    def summary_lines(self):
        return [
            f"patterns reached: {self.reached.size} of {compensation.PATTERNS}",
            f"fit rank: {self.rank} of {self.unknowns} free unknowns "
            f"(54 coefficients, two mean constraints, unreached patterns held at zero)",
            f"singular-value cut-off: {self.cutoff:.3e} ({RELATIVE_CUTOFF:g} of the largest, "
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


def fit(records, relative_cutoff=RELATIVE_CUTOFF):
    if not records:
        raise FitError("no training records")

    # patterns that the records reach
    sums = [converter.redundant_sum(record.d) for record in records]
    patterns = [compensation.pattern(record.d) for record in records]
    counts = np.bincount(np.concatenate(patterns), minlength=compensation.PATTERNS)
    reached = np.flatnonzero(counts)
    L = reached.size

    # harmonics of every basis column and of D
    rows, targets = [], []
    for record, D, p in zip(records, sums, patterns):
        bins = harmonic_bins(record.bin, D.size)
        B = np.fft.rfft(basis(D, p, reached), axis=1)[:, bins].T
        Y = np.fft.rfft(D.astype(float))[bins]
        rows += [B.real, B.imag]
        targets += [-Y.real, -Y.imag]
    M = np.vstack(rows)
    y = np.concatenate(targets)

    # scaled columns, mean constraints as a null space
    scale = np.linalg.norm(M, axis=0)
    scale[scale == 0] = 1.0
    M = M / scale
    weights = counts[reached].astype(float)
    C = np.zeros((2, 2 * L))
    C[0, :L] = weights
    C[1, L:] = weights
    C = C / scale
    _, _, Vt = np.linalg.svd(C)
    N = Vt[2:].T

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
    if abs(worst) > FUNDAMENTAL_LIMIT_DB:
        raise FitError(f"the fit moves a fundamental by {worst:+.3f} dB, more than "
                       f"{FUNDAMENTAL_LIMIT_DB} dB")

    return Fit(c, s, reached, int(keep.sum()), N.shape[1], cutoff, sigma, worst)
