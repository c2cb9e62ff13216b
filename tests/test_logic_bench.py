import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402

LOG = "conversions planned: 1226\nfailures = 3\nchecked_conversions = 1226\nschedule failures: 2\n"


def test_counts_are_read_exactly():
    assert logic_bench.read_count(LOG, r"^failures = (\d+)$", "failures") == 3
    assert logic_bench.read_count(LOG, r"^checked_conversions = (\d+)$", "checked") == 1226


def test_missing_count_fails():
    with pytest.raises(SystemExit):
        logic_bench.read_count("failures: none\n", r"^failures = (\d+)$", "failures")


def test_garbled_or_repeated_count_fails():
    with pytest.raises(SystemExit):
        logic_bench.read_count("failures = x3\n", r"^failures = (\d+)$", "failures")
    with pytest.raises(SystemExit):
        logic_bench.read_count("failures = 1\nfailures = 0\n", r"^failures = (\d+)$", "failures")


def test_vector_count_is_read():
    assert logic_bench.read_vectors("compensation_vectors = 16\n") == 16


def test_vectors_not_run_read_as_zero():
    assert logic_bench.read_vectors("compensation_vectors = not run\n") == 0


def test_missing_vector_line_fails():
    with pytest.raises(SystemExit):
        logic_bench.read_vectors(LOG)
