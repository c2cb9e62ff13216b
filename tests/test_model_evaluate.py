import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import agreement, converter, evaluate, parameters  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_measured.json"


@pytest.fixture
def measured():
    return json.loads(CASE.read_text())


def test_sets_and_sides_land_where_measured(measured):
    model = parameters.from_measurements(measured)
    assert model.set_A[0].Cs == pytest.approx(502e-15)
    assert model.set_A[0].Cf == pytest.approx(498e-15)
    assert model.set_A[1].Cp == pytest.approx(160e-15)
    assert model.set_B[0].Cf == pytest.approx(501e-15)
    assert model.set_A[0].dac == pytest.approx((-0.401, 0.0005, 0.399))
    assert model.set_A[1].dac == pytest.approx((0.4, -0.0005, -0.4))
    assert model.set_B[1].eps == pytest.approx(3e-5)
    assert model.threshold_high_first == pytest.approx(0.202)
    assert model.threshold_low == pytest.approx(-0.199)
    assert model.V_os == pytest.approx(0.002)
    assert model.noise_v_rms == pytest.approx(1.5e-4)


@pytest.mark.parametrize("q, V_os", [(0.003, 0.0), (-0.002, 0.004), (0.0, -0.006)])
def test_injected_charge_round_trip(q, V_os):
    # the output after a zero input and d = 0, from the model's own equation, gives back q
    side = converter.Side(Cs=510e-15, Cf=490e-15, Cp=170e-15, q=q, dac=(-0.4, 0.002, 0.4),
                          eps=1e-3, start=0.01)
    gain = 2500.0
    beta = side.Cf / (side.Cs + side.Cf + side.Cp)
    out_inf = (-side.dac[1] * side.Cs / side.Cf + q + V_os / 2 / beta) / (1 + 1 / (gain * beta))
    out = out_inf - side.eps * (out_inf - side.start)
    assert parameters.injected_charge(side, out, V_os, "p", gain) == pytest.approx(q, abs=1e-9)

    # the n side takes the offset with the other sign
    out_inf = (-side.dac[1] * side.Cs / side.Cf + q - V_os / 2 / beta) / (1 + 1 / (gain * beta))
    out = out_inf - side.eps * (out_inf - side.start)
    assert parameters.injected_charge(side, out, V_os, "n", gain) == pytest.approx(q, abs=1e-9)


def test_model_reproduces_zero_output(measured):
    # q derived from the zero-input output brings the model's first residue back to that output
    model = parameters.from_measurements(measured)
    outputs = measured["zero_outputs"]["A"]
    expected = outputs["p"][1] - outputs["n"][1]
    residue = converter.first_residue(model, np.array([0.0]), np.array([0]))
    assert residue[0] == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("path", [("ota", "offset_v"), ("caps", "B", "n", "Cp"), ("eps", "A"),
                                  ("thresholds", "low_first_v"), ("agreement", "points")])
def test_missing_measurement_fails(measured, path):
    broken = copy.deepcopy(measured)
    target = broken
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(parameters.MeasurementError, match="missing"):
        model = parameters.from_measurements(broken)
        agreement.points(model, broken)


@pytest.mark.parametrize("change", [
    lambda m: m["ota"].__setitem__("offset_v", "nan"),
    lambda m: m["ota"].__setitem__("gain", [1, 2]),
    lambda m: m["dac"]["A"].__setitem__("p", [-0.4, 0.4]),
    lambda m: m["caps"]["A"]["p"].__setitem__("Cs", "large"),
    lambda m: m["switch"].__setitem__("levels_v", [1.3, 0.9, 0.5, 0.7, 1.1]),
    lambda m: m["eps"].__setitem__("B", 1.5),
])
def test_garbled_measurement_fails(measured, change):
    change(measured)
    with pytest.raises(parameters.MeasurementError):
        parameters.from_measurements(measured)


def test_agreement_error_sign_and_scale(measured):
    model = parameters.from_measurements(measured)
    rows = agreement.points(model, measured)
    planted = copy.deepcopy(measured)
    for row, point in zip(rows, planted["agreement"]["points"]):
        point["residue_v"] = row.model - 2 * agreement.LSB * 0.75
    shifted = agreement.points(model, planted)
    assert [row.error_lsb for row in shifted] == pytest.approx([0.75] * len(rows), abs=1e-9)

    planted["agreement"]["points"][2]["residue_v"] = rows[2].model + 2 * agreement.LSB * 1.5
    assert agreement.worst_lsb(agreement.points(model, planted)) == pytest.approx(1.5, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [([0.2, -0.9], 0.9), ([-0.9, 0.2], 0.9), ([0.4, 0.3], 0.4)])
def test_agreement_worst_either_order(errors, worst):
    rows = [agreement.Point(0.0, 0, 0.0, 2 * agreement.LSB * error) for error in errors]
    assert agreement.worst_lsb(rows) == pytest.approx(worst)


def test_agreement_with_no_points_fails():
    with pytest.raises(parameters.MeasurementError):
        agreement.worst_lsb([])


def test_bad_decision_fails(measured):
    measured["agreement"]["points"][0]["d1"] = 2
    with pytest.raises(parameters.MeasurementError, match="d1"):
        agreement.points(parameters.from_measurements(measured), measured)


def test_largest_source_of_a_plain_rc():
    # 1 pF a side and no switch resistance: a full-scale step is within half an LSB once
    # 0.8 V exp(-T / RC) <= 0.78 mV, so R <= T / (1 pF ln 1024) = 24.05 kOhm
    model = converter.Parameters(switch_levels=(0.5, 1.3), switch_resistance=(0.0, 0.0))
    expected = model.track_time / (1e-12 * np.log(1024))
    assert evaluate.largest_source(model) == pytest.approx(expected, rel=2e-3)


def test_level_dependent_switch_lowers_the_source_limit():
    flat = converter.Parameters(switch_levels=(0.5, 1.3), switch_resistance=(500.0, 500.0))
    bent = converter.Parameters(switch_levels=(0.5, 0.9, 1.3), switch_resistance=(500.0, 5000.0, 500.0))
    assert evaluate.largest_source(bent) < 0.9 * evaluate.largest_source(flat)


def test_evaluate_prints_the_row_figures(measured):
    figures, lines, codes = evaluate.evaluate(measured)
    for name in ("sfdr_dbc", "sndr_db", "residue_error_lsb", "fit_fundamental_move_db", "fit_rank",
                 "sfdr_test_floor_dbc", "sfdr_m12dbfs_after_dbc", "source_max_kohm"):
        assert np.isfinite(figures[name]), name
    assert figures["sfdr_dbc"] == figures["sfdr_test_after_dbc"]
    assert 0 <= figures["fit_fundamental_move_db"] < 0.1
    assert 60 < figures["sfdr_dbc"] < 90 and 55 < figures["sndr_db"] < 62
    assert codes.shape == (converter.RECORD_LENGTH, 2)
    assert any(line.startswith("fit rank") for line in lines)


def test_thresholds_past_redundancy_fail_the_rows(measured):
    # thresholds at +/-0.5 V leave the residue range: the compensated figures fall far below the rows
    for key, value in (("high_v", 0.5), ("low_v", -0.5), ("high_first_v", 0.5), ("low_first_v", -0.5)):
        measured["thresholds"][key] = value
    figures, _, _ = evaluate.evaluate(measured)
    assert figures["sfdr_dbc"] < 50
    assert figures["fit_fundamental_move_db"] > 0.1


def test_memory_share_from_the_two_residues(measured):
    # 1.2 mV after +0.8 V and -1.0 mV after -0.8 V: 2.2 mV over 1.6 V
    assert parameters.from_measurements(measured).memory == pytest.approx(2.2e-3 / 1.6)


def test_memory_reaches_the_second_residue_only():
    # r2 carries memory times r1; the first residue carries none
    plain = converter.Parameters()
    remembering = converter.Parameters(memory=1e-3)
    r_0 = np.array([0.15, -0.35])
    _, before = converter.convert(plain, r_0)
    _, after = converter.convert(remembering, r_0)
    assert after[:, 1] == pytest.approx(before[:, 1])
    assert after[:, 2] - before[:, 2] == pytest.approx(1e-3 * before[:, 1], rel=1e-6)


def test_memory_with_residues_too_close_fails(measured):
    measured["memory"]["after"]["residue_minus_800mv"]["residue_v"] = 0.7
    with pytest.raises(parameters.MeasurementError, match="memory"):
        parameters.from_measurements(measured)


def test_bench_merges_figures_once():
    from model import bench
    rows = bench.merged([("a_mv", 1.0), ("b_mv", 2.0)], [("b_mv", 2.0), ("c_db", 3.0)])
    assert rows == [("a_mv", 1.0), ("b_mv", 2.0), ("c_db", 3.0)]
    with pytest.raises(ValueError, match="b_mv"):
        bench.merged([("a_mv", 1.0), ("b_mv", 2.0)], [("b_mv", 2.5)])
    with pytest.raises(ValueError, match="twice"):
        bench.merged([("a_mv", 1.0), ("a_mv", 1.0)], [])
