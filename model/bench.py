"""The model bench: block runs at this corner and sample, then their figures."""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import blocks, evaluate, parameters

DECISION_NAMES = {-1: "m1", 0: "0", 1: "p1"}


def millivolt_name(level):
    millivolts = round(level * 1000)
    return ("m" if millivolts < 0 else "") + f"{abs(millivolts)}mv"


def figures(measured):
    """Every measured scalar of the block runs as (name, value), in printed units."""
    rows = []
    ota = measured["ota"]
    rows.append(("ota_offset_mv", 1e3 * ota["offset_v"]))
    rows.append(("ota_alone_offset_mv", 1e3 * ota["alone_offset_v"]))
    rows.append(("ota_gain_min", min(ota["gain"])))
    for level, gain in zip(ota["levels_v"], ota["gain"]):
        rows.append((f"ota_gain_at_{millivolt_name(round(level, 2))}", gain))

    for name, sides in measured["caps"].items():
        for side, values in sides.items():
            for part, value in values.items():
                rows.append((f"{part.lower()}_{name.lower()}_{side}_ff", 1e15 * value))
    for key, prefix in (("dac", "dac"), ("zero_outputs", "zero_output")):
        for name, sides in measured[key].items():
            for side, levels in sides.items():
                for decision, value in zip((-1, 0, 1), levels):
                    rows.append((f"{prefix}_{name.lower()}_{side}_d{DECISION_NAMES[decision]}_mv", 1e3 * value))
    for side, value in measured["start"].items():
        rows.append((f"start_{side}_mv", 1e3 * value))
    for name, value in measured["eps"].items():
        rows.append((f"eps_{name.lower()}", value))
    for name, values in measured["memory"]["after"].items():
        rows.append((f"memory_change_mv_after_{name}", 1e3 * values["change_v"]))

    thresholds = measured["thresholds"]
    for key in ("high", "low", "high_first", "low_first"):
        rows.append((f"threshold_{key}_mv", 1e3 * thresholds[f"{key}_v"]))

    switch = measured["switch"]
    for level, resistance in zip(switch["levels_v"], switch["resistance_ohm"]):
        rows.append((f"switch_ohm_at_{millivolt_name(level)}", resistance))

    noise = measured["noise"]
    rows.append(("noise_ktc_uv_rms_estimate", 1e6 * noise["ktc_v_rms"]))
    rows.append(("noise_ota_uv_rms_estimate", 1e6 * noise["ota_v_rms"]))
    rows.append(("noise_uv_rms_estimate", 1e6 * noise["total_v_rms"]))

    for key, value in measured["references"].items():
        rows.append((f"reference_{key}", value))
    for point in measured["agreement"]["points"]:
        name = f"transistor_residue_mv_at_{millivolt_name(point['level_v'])}_d{DECISION_NAMES[point['d1']]}"
        rows.append((name, 1e3 * point["residue_v"]))
    return rows


def merged(block_rows, model_rows):
    """One list of figures; a name that both give must carry the same value."""
    values = dict(block_rows)
    if len(values) != len(block_rows):
        raise ValueError("a block figure is printed twice")
    rows = list(block_rows)
    for name, value in model_rows:
        if name not in values:
            rows.append((name, value))
        elif abs(values[name] - value) > 1e-9 * max(1.0, abs(value)):
            raise ValueError(f"{name} is {values[name]} from the blocks and {value} in the model")
    return rows


def print_figures(rows):
    for name, value in rows:
        print(f"{name} = {value:.6g}")


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"the model bench needs {missing.args[0]} set", file=sys.stderr)
        return 1
    try:
        measured = blocks.measure(directory, header, netlist, Path.cwd())
    except (blocks.MeasurementError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"block runs failed: {problem}", file=sys.stderr)
        return 1
    (directory / "blocks.json").write_text(json.dumps(measured, indent=1))

    try:
        model_figures, lines, codes = evaluate.evaluate(measured)
        rows = merged(figures(measured), sorted(model_figures.items()))
    except (parameters.MeasurementError, ValueError) as problem:
        print(f"the model could not take its parameters: {problem}", file=sys.stderr)
        return 1
    (directory / "model.log").write_text("\n".join(lines) + "\n")
    np.savetxt(directory / "spectrum.txt", codes, fmt="%d")
    print_figures(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
