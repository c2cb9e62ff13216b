"""The model's figures for one corner or mismatch sample, from the block benches' measurements."""

import dataclasses

import numpy as np

from . import agreement, compensation, converter, fit, spectrum
from .parameters import from_measurements, summary

HALF_LSB = 0.5 * 1.6 / 1024


def tracking_error(parameters, R_source):
    """Worst held-input error, in V, that is not a gain or a delay: a full-scale step from the reset
    level, and a full-scale test tone less its best fit in gain, delay and offset."""
    trial = dataclasses.replace(parameters, R_source=R_source)
    step = np.array([-parameters.full_scale, parameters.full_scale])
    step_error = np.max(np.abs(converter.sample_and_hold(trial, step, np.zeros(2)) - step))

    x, slope = converter.sine_input(trial, spectrum.TEST_BIN, 0.0)
    held = converter.sample_and_hold(trial, x, slope)
    basis = np.column_stack([x, slope, np.ones_like(x)])
    fitted = basis @ np.linalg.lstsq(basis, held, rcond=None)[0]
    return max(step_error, np.max(np.abs(held - fitted)))


def largest_source(parameters, limit=HALF_LSB, high=1e6):
    """Largest source resistance a side whose tracking error stays within the limit."""
    if tracking_error(parameters, 0.0) > limit:
        return 0.0
    low = 0.0
    if tracking_error(parameters, high) <= limit:
        return high
    while high - low > 10.0:
        middle = (low + high) / 2
        if tracking_error(parameters, middle) <= limit:
            low = middle
        else:
            high = middle
    return low


def evaluate(measured):
    """Printed figures and report lines for one run, and the test tone's codes."""
    parameters = from_measurements(measured)
    figures = dict(summary(parameters))
    lines = []

    records = fit.training_records(parameters)
    result = fit.fit(records, fundamental_limit_db=None)
    quantized = compensation.quantize(result.c, result.s)
    lines += result.summary_lines() + [f"saturated: {line}" for line in quantized.saturated]
    figures["fit_rank"] = result.rank
    figures["fit_unknowns"] = result.unknowns
    figures["fit_cutoff"] = result.cutoff
    figures["fit_fundamental_move_db"] = abs(result.fundamental_change_db)
    figures["saturated_coefficients"] = len(quantized.saturated)

    rows = spectrum.score(parameters, quantized)
    lines += spectrum.score_lines(rows)
    test = rows[0]
    figures["sfdr_dbc"] = test.after.sfdr_dbc
    figures["sndr_db"] = test.after.sndr_db
    for row in rows:
        key = "test" if row is test else f"m{abs(row.level_dbfs):g}dbfs".replace(".", "p")
        for stage in ("before", "after", "floor"):
            values = getattr(row, stage)
            figures[f"sfdr_{key}_{stage}_dbc"] = values.sfdr_dbc
            figures[f"sndr_{key}_{stage}_db"] = values.sndr_db
        figures[f"sfdr_{key}_below_floor_db"] = row.floor.sfdr_dbc - row.after.sfdr_dbc

    points = agreement.points(parameters, measured)
    lines += agreement.lines(points)
    figures["residue_error_lsb"] = agreement.worst_lsb(points)

    figures["source_max_kohm"] = largest_source(parameters) / 1e3

    before, after = spectrum.tone_codes(parameters, quantized)
    return figures, lines, np.column_stack([before, after])
