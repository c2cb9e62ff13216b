import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import compensation, converter, fit, spectrum  # noqa: E402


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

    _, before, after = rows[0]
    assert after.sfdr_dbc >= before.sfdr_dbc + 8
    assert after.sndr_db >= before.sndr_db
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
    # without a cut-off the pseudo-inverse follows the weak directions and moves the fundamental
    _, records, _ = planted
    with pytest.raises(fit.FitError, match="fundamental"):
        fit.fit(records, relative_cutoff=1e-8)
