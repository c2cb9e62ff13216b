import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import compensation, converter, spectrum  # noqa: E402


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


def test_gain_error_residue_and_spur():
    # set A has Cs/Cf = 1 + delta, so each of its cycles has gain 2 + delta and DAC step (1 + delta) V_R
    delta = 0.02
    V_R = 0.8
    parameters = converter.Parameters(set_A=(converter.Side(Cs=510e-15), converter.Side(Cs=510e-15)))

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


def test_comparator_offset_moves_threshold():
    parameters = converter.Parameters(offset_high=0.05)
    d, _ = converter.convert(parameters, np.array([0.24, 0.26]))
    assert list(d[:, 0]) == [0, 1]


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
