import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import compensation, converter, spectrum  # noqa: E402

Side = converter.Side
N_DAC = (0.4, 0.0, -0.4)


def ideal_codes(level_dbfs, bin=spectrum.TEST_BIN):
    parameters = converter.Parameters()
    d = converter.sine_record(parameters, bin, level_dbfs, seed=1)
    return compensation.output_code(converter.redundant_sum(d))


def test_ideal_converter_reads_ideal_sndr():
    level = -0.05
    figures = spectrum.figures(ideal_codes(level), spectrum.TEST_BIN)
    ideal = 6.02 * 10 + 1.76 + level
    print(f"ideal converter at {level} dBFS: SNDR {figures.sndr_db:.2f} dB (ideal {ideal:.2f} dB), "
          f"SFDR {figures.sfdr_dbc:.2f} dBc")
    assert abs(figures.sndr_db - ideal) < 0.1


def test_ideal_codes_span_the_range():
    codes = ideal_codes(0.0)
    assert codes.min() <= 1 and codes.max() == 1023


def test_ideal_residues():
    d, r = converter.convert(converter.Parameters(), np.array([0.3, -0.5, 0.05]))
    assert r[:, 1] == pytest.approx([-0.2, -0.2, 0.1], abs=1e-9)
    assert list(d[:, 0]) == [1, -1, 0]


def test_gain_error_residue_and_spur():
    # set A has Cs/Cf = 1 + delta, so each of its cycles has gain 2 + delta and DAC step (1 + delta) V_R
    delta = 0.02
    V_R = 0.8
    parameters = converter.Parameters(set_A=(Side(Cs=510e-15), Side(Cs=510e-15, dac=N_DAC)))

    _, r = converter.convert(parameters, np.array([0.3, -0.5, 0.1]))
    expected = [(2 + delta) * 0.3 - V_R * (1 + delta), -(2 + delta) * 0.5 + V_R * (1 + delta), (2 + delta) * 0.1]
    assert r[:, 1] == pytest.approx(expected, abs=1e-9)

    # first cycle by hand: D moves by 512 delta (x - d1) for x = VIN / V_R, and d1 is a pulse train
    # of a sine of amplitude a whose odd harmonics are 4 cos(n theta) / (n pi), sin(theta) = 1 / (4 a);
    # the later set A cycles add spurs a quarter as large or less
    level = -0.5
    a = 10 ** (level / 20)
    theta = np.arcsin(1 / (4 * a))
    fundamental = 1024 * a + 512 * delta * a - 512 * delta * 4 / np.pi * np.cos(theta)
    third = 512 * delta * 4 / (3 * np.pi) * abs(np.cos(3 * theta))
    expected_sfdr = 20 * np.log10(fundamental / third)

    d = converter.sine_record(parameters, spectrum.TEST_BIN, level, seed=1)
    figures = spectrum.figures(compensation.output_code(converter.redundant_sum(d)), spectrum.TEST_BIN)
    third_bin = (3 * spectrum.TEST_BIN) % converter.RECORD_LENGTH
    third_bin = min(third_bin, converter.RECORD_LENGTH - third_bin)
    print(f"gain error {delta}: SFDR {figures.sfdr_dbc:.2f} dBc at bin {figures.spur_bin}, "
          f"first cycle by hand {expected_sfdr:.2f} dBc at bin {third_bin}")
    assert figures.spur_bin == third_bin
    assert figures.sfdr_dbc == pytest.approx(expected_sfdr, abs=1.5)


def test_finite_gain():
    # beta = 0.5, so the loop gain is A / 2
    parameters = converter.Parameters(gain_values=(1000.0, 1000.0))
    r = converter.first_residue(parameters, np.array([0.1, 0.3]), np.array([0, 1]))
    assert r == pytest.approx(np.array([0.2, -0.2]) / (1 + 1 / 500), abs=1e-9)


def settling_parameters(eps, **options):
    pair = (Side(eps=eps), Side(eps=eps, dac=N_DAC))
    return converter.Parameters(set_A=pair, set_B=pair, **options)


def test_settling_fraction_is_a_gain_error_of_every_cycle():
    eps = 1e-3
    parameters = settling_parameters(eps)

    # from a zero start level every cycle keeps 1 - eps of its output: d = 0 for nine cycles
    r_0 = 0.0003
    d, r = converter.convert(parameters, np.array([r_0]))
    assert not d[0, :9].any()
    gains = 2 * (1 - eps)
    expected = r_0 * gains ** np.arange(9)
    assert r[0, :9] == pytest.approx(expected, rel=1e-9)
    # once only, or twice the fraction, is off by 7e-3 at cycle 8
    assert abs(r[0, 8] / (r_0 * 2 ** 8 * (1 - eps)) - 1) > 5e-3
    assert abs(r[0, 8] / (r_0 * (2 * (1 - 2 * eps)) ** 8) - 1) > 5e-3

    # with the DAC step as well
    assert converter.first_residue(parameters, np.array([0.3]), np.array([1]))[0] == \
        pytest.approx((1 - eps) * (0.6 - 0.8), abs=1e-9)

    # it no longer cancels between the sides: the code moves
    before = converter.sine_record(converter.Parameters(), spectrum.TEST_BIN, -0.5, seed=1)
    after = converter.sine_record(parameters, spectrum.TEST_BIN, -0.5, seed=1)
    changed = np.count_nonzero(converter.redundant_sum(before) != converter.redundant_sum(after))
    print(f"eps {eps} on every side: {changed} of {before.shape[0]} sums changed")
    assert changed > before.shape[0] // 10


def test_settling_starts_from_the_reset_level():
    # out = (1 - eps) out_inf + eps start on each side
    eps = 0.01
    pair = (Side(eps=eps, start=0.05), Side(eps=eps, start=-0.02, dac=N_DAC))
    parameters = converter.Parameters(set_A=pair, set_B=pair)
    r = converter.first_residue(parameters, np.array([0.1]), np.array([0]))
    assert r[0] == pytest.approx((1 - eps) * 0.2 + eps * 0.07, abs=1e-9)


def test_settling_from_the_previous_residue_without_reset():
    eps = 0.01
    parameters = settling_parameters(eps, ota_reset_each_cycle=False)
    d, r = converter.convert(parameters, np.array([0.3]))

    # cycle 1 from zero: p = (1 - eps)(2 * 0.15 - 0.4) and n = -p
    p1 = (1 - eps) * (0.3 - 0.4)
    assert r[0, 1] == pytest.approx(2 * p1, abs=1e-9)
    # cycle 2 on set B with d2 = 0: each side settles from its own cycle-1 output
    assert d[0, 1] == 0
    p2 = 2 * p1 - eps * (2 * p1 - p1)
    assert r[0, 2] == pytest.approx(2 * p2, abs=1e-9)


def test_unequal_dac_levels():
    # Cs = Cf, so each cycle gives r_k = 2 r - (dac_p[d] - dac_n[d])
    set_A = (Side(dac=(-0.41, 0.01, 0.39)), Side(dac=(0.395, -0.005, -0.42)))
    set_B = (Side(dac=(-0.38, 0.02, 0.405)), Side(dac=(0.43, 0.0, -0.39)))
    parameters = converter.Parameters(set_A=set_A, set_B=set_B)
    d, r = converter.convert(parameters, np.array([0.3, 0.05]))

    # 0.3: d1 = +1, r1 = 0.6 - (0.39 + 0.42) = -0.21; d2 = -1 on set B, r2 = -0.42 - (-0.38 - 0.43) = 0.39;
    # d3 = +1 on set A, r3 = 0.78 - 0.81 = -0.03
    assert list(d[0, :3]) == [1, -1, 1]
    assert r[0, 1:4] == pytest.approx([-0.21, 0.39, -0.03], abs=1e-9)

    # 0.05: d = 0 throughout, r1 = 0.1 - (0.01 + 0.005) = 0.085 on set A, r2 = 0.17 - 0.02 = 0.15 on set B,
    # r3 = 0.3 - 0.015 = 0.285 on set A
    assert list(d[1, :3]) == [0, 0, 0]
    assert r[1, 1:4] == pytest.approx([0.085, 0.15, 0.285], abs=1e-9)


def test_ota_offset_through_the_feedback_factor():
    # Cp = 250 fF gives beta = 0.4, so 10 mV reaches the output as 25 mV
    pair = (Side(Cp=250e-15), Side(Cp=250e-15, dac=N_DAC))
    parameters = converter.Parameters(set_A=pair, V_os=0.01)
    assert converter.first_residue(parameters, np.array([0.0]), np.array([0]))[0] == pytest.approx(0.025, abs=1e-9)
    negative = converter.Parameters(set_A=pair, V_os=-0.01)
    assert converter.first_residue(negative, np.array([0.0]), np.array([0]))[0] == pytest.approx(-0.025, abs=1e-9)


def test_first_threshold_moves_d1_only():
    inputs = np.array([0.22, 0.11])
    d, _ = converter.convert(converter.Parameters(), inputs)
    assert list(d[:, 0]) == [1, 0] and d[1, 1] == 1

    # the input path's trip point moves d1 and leaves d2 of a residue at 0.22 as it was
    moved, _ = converter.convert(converter.Parameters(threshold_high_first=0.25), inputs)
    assert list(moved[:, 0]) == [0, 0] and moved[1, 1] == 1

    # the residue path's trip point moves d2 and leaves d1
    moved, _ = converter.convert(converter.Parameters(threshold_high=0.25), inputs)
    assert list(moved[:, 0]) == [1, 0] and moved[1, 1] == 0


def test_noise_is_seeded():
    parameters = converter.Parameters(noise_v_rms=250e-6)
    first = converter.sine_record(parameters, spectrum.TEST_BIN, -0.5, seed=3)
    again = converter.sine_record(parameters, spectrum.TEST_BIN, -0.5, seed=3)
    other = converter.sine_record(parameters, spectrum.TEST_BIN, -0.5, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


@pytest.mark.parametrize("values, higher_is_better, worst", [
    ([70.0, 60.0], True, 60.0),
    ([60.0, 70.0], True, 60.0),
    ([0.2, 0.7], False, 0.7),
    ([0.7, 0.2], False, 0.7),
])
def test_worst_of(values, higher_is_better, worst):
    assert spectrum.worst_of(values, higher_is_better) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        spectrum.worst_of([])
