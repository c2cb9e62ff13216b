import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import converter, fit, fit_command, spectrum  # noqa: E402
from test_model_fit import cubic_gain_parameters  # noqa: E402


def run(*args):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    return subprocess.run([sys.executable, "-m", "model.fit_command", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


def test_fit_command_writes_coefficients(tmp_path):
    parameters = cubic_gain_parameters()
    records = fit.training_records(parameters)
    test = fit.Record(converter.sine_record(parameters, spectrum.TEST_BIN, -0.5, seed=20), spectrum.TEST_BIN, -0.5)
    source = tmp_path / "records.txt"
    target = tmp_path / "coefficients.txt"
    source.write_text(fit_command.format_records(records, [test]))

    result = run(source, target)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "fit rank" in result.stdout and "SFDR" in result.stdout
    values = [int(line) for line in target.read_text().split()]
    assert len(values) == 54
    assert all(-2048 <= value <= 2047 for value in values)


@pytest.mark.parametrize("name, message", [
    ("model_records_missing.txt", "cannot read"),
    ("model_records_garbled.txt", "expected ten decisions"),
    ("model_records_short.txt", "of 64 samples"),
])
def test_bad_record_file_fails(tmp_path, name, message):
    target = tmp_path / "coefficients.txt"
    result = run(CASES / name, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()
