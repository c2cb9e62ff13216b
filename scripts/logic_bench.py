#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
RTL = ["rtl/laiqor_clock_gate.sv", "rtl/laiqor_sequencer.sv"]
VECTORS = ROOT / "tests" / "cases" / "compensation_vectors.txt"

BENCHES = {
    "laiqor_sequencer_tb": "tb/laiqor_sequencer_tb.sv",
    "laiqor_reset_tb": "tb/laiqor_reset_tb.sv",
}


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def run_bench(name, source):
    image = BUILD / f"{name}.vvp"
    compile_step = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", name, "-o", str(image), *RTL, source],
        cwd=ROOT, capture_output=True, text=True)
    if compile_step.returncode != 0:
        sys.stderr.write(compile_step.stderr)
        fail(f"{name} did not compile")

    run_step = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    log = BUILD / f"{name}.log"
    log.write_text(run_step.stdout + run_step.stderr)
    if run_step.returncode != 0:
        sys.stderr.write(run_step.stdout[-2000:] + run_step.stderr[-2000:])
        fail(f"{name} exited with {run_step.returncode}")
    if "$finish called" not in run_step.stdout + run_step.stderr:
        fail(f"{name} ended without $finish")

    for line in run_step.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    return run_step.stdout


def read_count(text, pattern, name):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        fail(f"{name} read {len(found)} times")
    return int(found[0])


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    conversion_log = run_bench("laiqor_sequencer_tb", BENCHES["laiqor_sequencer_tb"])
    reset_log = run_bench("laiqor_reset_tb", BENCHES["laiqor_reset_tb"])

    failures = read_count(conversion_log, r"^failures = (\d+)$", "failures")
    checked = read_count(conversion_log, r"^checked_conversions = (\d+)$", "checked_conversions")
    unknown = read_count(reset_log, r"^unknown_outputs = (\d+)$", "unknown_outputs")
    samples = read_count(reset_log, r"^samples checked: (\d+)$", "reset samples")
    if samples == 0:
        fail("the reset test sampled nothing")
    vectors = read_vectors(conversion_log)

    print(f"failures = {failures}")
    print(f"checked_conversions = {checked}")
    print(f"unknown_outputs = {unknown}")
    if vectors == 0:
        fail(f"compensation vectors not run ({VECTORS.relative_to(ROOT)} absent or empty)")
    print(f"compensation_vectors = {vectors}")


# The vector file is optional for the bench, but a run without it is reported as not run and
# exits non-zero, so it never reads as a pass.
def read_vectors(text):
    found = re.findall(r"^compensation_vectors = (\d+|not run)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        fail(f"compensation_vectors read {len(found)} times")
    return 0 if found[0] == "not run" else int(found[0])


if __name__ == "__main__":
    main()
