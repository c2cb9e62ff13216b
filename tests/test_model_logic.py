import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import compensation, converter, fit, spectrum  # noqa: E402
from model.parameters import from_measurements  # noqa: E402

BENCH = ROOT / "build" / "rtl" / "laiqor_sequencer_tb.vvp"
CASE = ROOT / "tests" / "cases" / "model_measured.json"
VECTORS = 256


def chosen_samples(D, p, count):
    """Each reached pattern's lowest and highest sum first, then samples spread over the record."""
    chosen = []
    for pattern in np.unique(p):
        members = np.flatnonzero(p == pattern)
        chosen += [members[np.argmin(D[members])], members[np.argmax(D[members])]]
    chosen = list(dict.fromkeys(chosen))
    for index in np.linspace(0, D.size - 1, 4 * count).astype(int):
        if len(chosen) == count:
            break
        if index not in chosen:
            chosen.append(index)
    return chosen


def test_logic_reads_the_models_codes(tmp_path):
    # the model's own fit and a record it did not train on, through the sequencer's bench
    assert BENCH.exists(), f"{BENCH.relative_to(ROOT)} is not built (make rtl)"
    parameters = from_measurements(json.loads(CASE.read_text()))
    result = fit.fit(fit.training_records(parameters))
    quantized = compensation.quantize(result.c, result.s)
    d = converter.sine_record(parameters, spectrum.TEST_BIN, spectrum.TEST_LEVEL_DBFS, spectrum.TEST_SEED)
    D = converter.redundant_sum(d)
    p = compensation.pattern(d)
    codes = compensation.output_code(D, p, quantized.c_int, quantized.s_int)
    assert np.any(quantized.c_int != 0) and np.any(quantized.s_int != 0)

    lines = ["set"]
    lines += [f"coef {pattern} {quantized.c_int[pattern]} {quantized.s_int[pattern]}"
              for pattern in range(compensation.PATTERNS)]
    for index in chosen_samples(D, p, VECTORS):
        lines.append("vector " + " ".join(str(value) for value in d[index]) + f" {codes[index]}")
    vectors = tmp_path / "model_vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")

    done = subprocess.run(["vvp", "-n", str(BENCH), f"+vectors={vectors}"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text[-2000:]
    checked = re.findall(r"^compensation_vectors = (\d+)$", text, flags=re.MULTILINE)
    failed = re.findall(r"^vector failures: (\d+)$", text, flags=re.MULTILINE)
    print(f"{len(np.unique(p))} patterns in the record, {checked} vectors checked, {failed} failed")
    assert checked == [str(VECTORS)]
    assert failed == ["0"], "\n".join(line for line in text.splitlines() if line.startswith("FAIL"))[:2000]
