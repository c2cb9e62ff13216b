import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import compensation  # noqa: E402


def test_pattern_index():
    d = np.array([[-1, -1, -1] + [0] * 7, [1, 1, 1] + [0] * 7, [1, -1, 0] + [0] * 7])
    assert list(compensation.pattern(d)) == [0, 26, 19]


def test_plain_code_rounds_half_up():
    D = np.array([-1023, -1, 0, 1, 1023])
    assert list(compensation.output_code(D)) == [1, 512, 512, 513, 1023]


def test_fixed_point_matches_the_sum():
    rng = np.random.default_rng(5)
    c = rng.uniform(-100, 100, compensation.PATTERNS)
    s = rng.uniform(-0.1, 0.1, compensation.PATTERNS)
    quantized = compensation.quantize(c, s)
    c_q, s_q = compensation.dequantize(quantized)
    D = rng.integers(-1023, 1024, 5000)
    p = rng.integers(0, compensation.PATTERNS, D.size)
    expected = np.clip(np.floor((D + 1024 + c_q[p] + s_q[p] * D) / 2 + 0.5), 0, 1023)
    assert np.array_equal(compensation.output_code(D, p, quantized.c_int, quantized.s_int), expected)


def test_quantize_rounds_and_reports_saturation():
    c = np.zeros(compensation.PATTERNS)
    s = np.zeros(compensation.PATTERNS)
    c[0], c[1], c[2] = 1.03125, 200.0, -0.03125
    s[3] = -0.2
    quantized = compensation.quantize(c, s)
    assert quantized.c_int[0] == 17 and quantized.c_int[1] == 2047 and quantized.c_int[2] == 0
    assert quantized.s_int[3] == -2048
    assert len(quantized.saturated) == 2
    assert quantized.load_order()[:4] == [17, 0, 2047, 0]


def read_vectors(path):
    """Coefficient sets and vectors of the sequencer bench's vector file."""
    sets, vectors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "set":
            sets.append((np.zeros(compensation.PATTERNS, dtype=np.int64),
                         np.zeros(compensation.PATTERNS, dtype=np.int64)))
        elif words[0] == "coef":
            p, c, s = (int(word) for word in words[1:])
            sets[-1][0][p], sets[-1][1][p] = c, s
        elif words[0] == "vector":
            values = [int(word) for word in words[1:]]
            vectors.append((len(sets) - 1, values[:10], values[10]))
        else:
            raise AssertionError(f"unread line: {line}")
    return sets, vectors


def test_model_reads_the_logic_vectors():
    # the sequencer bench loads these sets through the coefficient port and checks the same codes
    path = Path(__file__).resolve().parent / "cases" / "compensation_vectors.txt"
    sets, vectors = read_vectors(path)
    assert vectors
    for index, decisions, expected in vectors:
        d = np.array([decisions])
        D = d[0] @ (2 ** (10 - np.arange(1, 11)))
        p = compensation.pattern(d)
        c_int, s_int = sets[index]
        assert compensation.output_code(np.array([D]), p, c_int, s_int)[0] == expected
