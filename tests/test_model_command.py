import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import compensation, converter, fit, fit_command, spectrum  # noqa: E402
from test_model_fit import cubic_gain_parameters  # noqa: E402


def run(*args):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "model.fit_command", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


@pytest.fixture(scope="module")
def source(tmp_path_factory):
    parameters = cubic_gain_parameters()
    records = fit.training_records(parameters)
    test = fit.Record(converter.sine_record(parameters, spectrum.TEST_BIN, -0.5, seed=20), spectrum.TEST_BIN, -0.5)
    path = tmp_path_factory.mktemp("records") / "records.txt"
    path.write_text(fit_command.format_records(records, [test]))
    return path


def test_fit_command_writes_coefficients(source, tmp_path):
    target = tmp_path / "coefficients.txt"
    result = run(source, target)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "fit rank" in result.stdout and "SFDR" in result.stdout and "119.98 kHz" in result.stdout

    # the file holds the quantized fit of the same records in the port's load order
    _, fit_records, _ = fit_command.parse(source.read_text())
    coefficients = fit.fit(fit_records)
    expected = compensation.quantize(coefficients.c, coefficients.s)
    values = [int(line) for line in target.read_text().split()]
    assert len(values) == 2 * compensation.PATTERNS
    assert values == expected.load_order()
    assert values[0::2] == list(expected.c_int) and values[1::2] == list(expected.s_int)
    assert any(values)


@pytest.mark.parametrize("name, message", [
    ("model_records_missing.txt", "cannot read"),
    ("model_records_garbled.txt", "expected ten decisions"),
    ("model_records_short.txt", "of 64 samples"),
    ("model_records_wrong_bin.txt", "states bin 3, but its spectral peak is at bin 5"),
    ("model_records_rate_text.txt", "'fast' is not a number"),
    ("model_records_rate_nan.txt", "rate nan is not a positive number"),
    ("model_records_rate_zero.txt", "rate 0 is not a positive number"),
    ("model_records_rate_negative.txt", "rate -250000 is not a positive number"),
])
def test_bad_record_file_fails(tmp_path, name, message):
    target = tmp_path / "coefficients.txt"
    result = run(CASES / name, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert not target.exists()


def test_rate_cases_are_otherwise_good():
    # the same text with a good rate line parses, so each case fails on its rate alone
    text = (CASES / "model_records_rate_zero.txt").read_text().replace("rate 0\n", "rate 250000\n")
    header, fit_records, test_records = fit_command.parse(text)
    assert header["rate"] == 250000 and len(fit_records) == 1 and len(test_records) == 1


def test_unwritable_output_fails(source, tmp_path):
    target = tmp_path / "missing" / "coefficients.txt"
    result = run(source, target)
    assert result.returncode == 1
    assert f"cannot write {target}" in result.stderr
    assert "Traceback" not in result.stderr
