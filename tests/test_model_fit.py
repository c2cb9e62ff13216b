import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import compensation, converter, fit, spectrum  # noqa: E402

IDEAL = converter.Parameters()


def cubic_gain_parameters():
    # OTA gain falls as 1 / (1 + (r / 0.5 V)^2) from 2000 at mid-scale, a cubic term in each residue,
    # and the sampling switch resistance varies over the input range
    levels = np.linspace(-1.6, 1.6, 33)
    return converter.Parameters(
        gain_levels=tuple(levels),
        gain_values=tuple(2000.0 / (1 + (levels / 0.5) ** 2)),
        switch_levels=(0.5, 0.9, 1.3),
        switch_resistance=(100.0, 400.0, 100.0),
    )


@pytest.fixture(scope="module")
def planted():
    parameters = cubic_gain_parameters()
    records = fit.training_records(parameters)
    return parameters, records, fit.fit(records)


def test_fit_removes_planted_cubic(planted):
    parameters, _, result = planted
    quantized = compensation.quantize(result.c, result.s)
    rows = spectrum.score(parameters, quantized)
    for line in result.summary_lines() + quantized.saturated + spectrum.score_lines(rows):
        print(line)

    test = rows[0]
    assert test.after.sfdr_dbc >= test.before.sfdr_dbc + 8
    assert test.after.sndr_db >= test.before.sndr_db
    assert not quantized.saturated


def test_fit_holds_means_at_zero(planted):
    _, records, result = planted
    counts = np.bincount(np.concatenate([compensation.pattern(record.d) for record in records]),
                         minlength=compensation.PATTERNS)
    assert np.dot(counts, result.c) == pytest.approx(0, abs=1e-6 * counts.sum())
    assert np.dot(counts, result.s) == pytest.approx(0, abs=1e-9 * counts.sum())
    assert np.all(result.c[counts == 0] == 0) and np.all(result.s[counts == 0] == 0)
    assert 0 < result.rank <= result.unknowns


def test_fit_fails_when_fundamental_moves(planted):
    # on harmonics alone and without a cut-off the pseudo-inverse follows the weak directions and
    # moves the fundamental
    _, records, _ = planted
    with pytest.raises(fit.FitError, match="fundamental"):
        fit.fit(records, relative_cutoff=1e-8, continuity_weight=0)


def test_fit_without_records_fails():
    with pytest.raises(fit.FitError):
        fit.fit([])


def whole(codes, count=100):
    return {code: count for code in codes}


@pytest.mark.parametrize("counts, inward, edge", [
    # top code 14 holds 30 of 100, so the edge is 0.3 into it from below
    ({**whole(range(6, 14)), 14: 30}, -1, 13.8),
    # bottom code 5 holds 70 of 100
    ({5: 70, **whole(range(6, 14))}, 1, 4.8),
    # counts falling towards the top: a whole code 14 would hold 90, and it holds 45
    ({**{code: 100 + 10 * (13 - code) for code in range(6, 14)}, 14: 45}, -1, 14.0),
    # a last code fuller than a whole one is taken as whole
    ({**whole(range(6, 14)), 14: 150}, -1, 14.5),
])
def test_edge_value(counts, inward, edge):
    codes = np.concatenate([np.full(count, code) for code, count in counts.items()])
    extreme = codes.max() if inward < 0 else codes.min()
    assert fit.edge_value(codes, extreme, inward) == pytest.approx(edge, abs=1e-9)


def test_edge_value_of_a_short_pattern_is_its_last_code():
    counts = {**whole(range(8, 14)), 14: 30}
    codes = np.concatenate([np.full(count, code) for code, count in counts.items()])
    assert fit.edge_value(codes, 14, -1) == 14.0


# In-basis errors: an otherwise ideal converter whose residue after the third cycle is
# (1 + g_p) r_3 + e_p V_R / 128 for the pattern p of d1..d3, so that D = (1 + g_p) u - g_p F_p + e_p
# with u = 1280 r_0 and F_p = 512 d1 + 256 d2 + 128 d3. The correction (1 + s_p) D + c_p = G u + O
# gives s_p = G / (1 + g_p) - 1 and c_p = O - (1 + s_p)(e_p - g_p F_p), with G and O set by the
# mean constraints of the fit.

def planted_decisions(x, offsets, slopes):
    d, residues = converter.convert(IDEAL, x)
    p = compensation.pattern(d)
    back, _ = converter.convert(IDEAL, (1 + slopes[p]) * residues[:, 3] + offsets[p] * 0.8 / 128)
    return np.hstack([d[:, :3], back[:, :7]])


def front_sums():
    digits = np.array(np.unravel_index(np.arange(compensation.PATTERNS), (3, 3, 3))).T - 1
    return digits @ np.array([512, 256, 128])


def planted_truth(offsets, slopes, counts):
    F = front_sums()
    w = counts.astype(float)
    G = w.sum() / np.sum(w / (1 + slopes))
    s = G / (1 + slopes) - 1
    O = np.sum(w * (1 + s) * (offsets - slopes * F)) / w.sum()
    c = O - (1 + s) * (offsets - slopes * F)
    reached = counts > 0
    return np.where(reached, c, 0.0), np.where(reached, s, 0.0)


@pytest.fixture(scope="module")
def in_basis():
    rng = np.random.default_rng(7)
    offsets = rng.uniform(-6, 6, compensation.PATTERNS)
    slopes = rng.uniform(-0.01, 0.01, compensation.PATTERNS)
    records, inputs = [], []
    for level in fit.TRAINING_LEVELS_DBFS:
        for bin in fit.TRAINING_BINS:
            x, slope = converter.sine_input(IDEAL, bin, level)
            records.append(fit.Record(planted_decisions(x, offsets, slopes), bin, level))
            inputs.append((x, slope))
    p = np.concatenate([compensation.pattern(record.d) for record in records])
    D = np.concatenate([converter.redundant_sum(record.d) for record in records])
    counts = np.bincount(p, minlength=compensation.PATTERNS)
    c, s = planted_truth(offsets, slopes, counts)
    return dict(offsets=offsets, slopes=slopes, records=records, inputs=inputs, p=p, D=D, c=c, s=s)


def correction_error(case, c, s):
    """Largest error of c_p + s_p D against the truth over each pattern's range of D, in LSB of D."""
    worst = 0.0
    for pattern in np.unique(case["p"]):
        D = case["D"][case["p"] == pattern]
        dc, ds = c[pattern] - case["c"][pattern], s[pattern] - case["s"][pattern]
        worst = max(worst, abs(dc + ds * D.min()), abs(dc + ds * D.max()))
    return worst


def test_floor_fit_recovers_planted_truth(in_basis):
    d = np.concatenate([record.d for record in in_basis["records"]])
    x = np.concatenate([x for x, _ in in_basis["inputs"]])
    slope = np.concatenate([slope for _, slope in in_basis["inputs"]])
    c, s = fit.floor_coefficients(d, x, slope)
    error = correction_error(in_basis, c, s)
    print(f"least squares against the known input: largest correction error {error:.3f} LSB of D")
    assert error < 0.1


def test_fit_recovers_planted_truth(in_basis):
    result = fit.fit(in_basis["records"])
    error = correction_error(in_basis, result.c, result.s)
    for line in result.summary_lines():
        print(line)
    print(f"largest correction error against the planted truth: {error:.3f} LSB of D")
    assert error < 0.2


def test_harmonics_alone_miss_the_planted_truth(in_basis):
    # the ten frequencies add no rank, and the directions the cut-off drops stay at zero
    result = fit.fit(in_basis["records"], continuity_weight=0)
    error = correction_error(in_basis, result.c, result.s)
    print(f"harmonics alone: rank {result.rank} of {result.unknowns}, largest correction error "
          f"{error:.3f} LSB of D")
    assert error > 1.0


def untrained_scores(in_basis, **options):
    result = fit.fit(in_basis["records"], **options)
    quantized = compensation.quantize(result.c, result.s)
    records = []
    for level in (spectrum.TEST_LEVEL_DBFS,) + spectrum.OTHER_LEVELS_DBFS:
        x, slope = converter.sine_input(IDEAL, spectrum.TEST_BIN, level)
        records.append((level, planted_decisions(x, in_basis["offsets"], in_basis["slopes"]), x, slope))
    rows = spectrum.score_records(records, quantized)
    for line in result.summary_lines()[1:2] + spectrum.score_lines(rows):
        print(line)
    return rows


def reaches_floor(row):
    return row.after.sfdr_dbc >= row.floor.sfdr_dbc - 2.0 and row.after.sndr_db >= row.floor.sndr_db - 0.25


def test_untrained_levels_reach_the_floor(in_basis):
    rows = untrained_scores(in_basis)
    for row in rows:
        assert row.before.sfdr_dbc < row.floor.sfdr_dbc - 10
        assert reaches_floor(row), f"{row.level_dbfs} dBFS"


def test_harmonics_alone_fall_short_of_the_floor(in_basis):
    rows = untrained_scores(in_basis, continuity_weight=0, relative_cutoff=1e-2)
    assert not all(reaches_floor(row) for row in rows)
