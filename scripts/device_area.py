#!/usr/bin/env python3
"""Device area of SPICE subcircuits: MOS gates, resistor bodies and MIM plates, through the hierarchy.

    python3 scripts/device_area.py NETLIST... --cells CELL...
"""

import argparse
import re
import sys
from pathlib import Path

KINDS = (("fet", "gate"), ("res_", "resistor"), ("cap_mim", "mim"))


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        # xschem comments out the subcircuit lines of a top cell
        if re.match(r"\*\*\.(subckt|ends)\b", line, re.IGNORECASE):
            line = line[2:]
        line = line.split("$")[0].rstrip() if not line.startswith("*") else ""
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def parameter(parameters, names, default=None):
    for name in names:
        if name in parameters:
            try:
                return float(parameters[name])
            except ValueError:
                raise NetlistError(f"{name}={parameters[name]} is not a number") from None
    if default is None:
        raise NetlistError(f"no {' or '.join(names)}")
    return default


def instance(line):
    """Model or subcircuit name and parameters of an X line."""
    line = re.sub(r"\s*=\s*", "=", line)
    parameters = {key.lower(): value.strip("'") for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line)}
    words = re.sub(r"\w+=('[^']*'|\S+)", " ", line).split()
    if len(words) < 2:
        raise NetlistError(f"instance with no model: {line}")
    return words[-1], parameters


def read(paths):
    """Subcircuit name to its list of (model, parameters)."""
    cells = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                current = line.split()[1]
                cells[current] = []
            elif lowered.startswith(".ends"):
                current = None
            elif current is not None and lowered.startswith("x"):
                cells[current].append(instance(line))
    return cells


def area(cells, name, totals=None, multiplier=1.0, depth=0):
    """Device area in um2 by kind, and the transistor count, of one subcircuit."""
    if name not in cells:
        raise NetlistError(f"no subcircuit {name}")
    if depth > 20:
        raise NetlistError(f"hierarchy too deep at {name}")
    totals = totals if totals is not None else {"gate": 0.0, "resistor": 0.0, "mim": 0.0, "transistors": 0}
    for model, parameters in cells[name]:
        count = multiplier * parameter(parameters, ["m"], 1.0) * parameter(parameters, ["mult"], 1.0)
        kind = next((kind for key, kind in KINDS if model.startswith("sky130_fd_pr__") and key in model), None)
        if kind is not None:
            size = parameter(parameters, ["w"]) * parameter(parameters, ["l"])
            totals[kind] += count * size
            if kind == "gate":
                totals["transistors"] += count
        elif model in cells:
            area(cells, model, totals, count, depth + 1)
        elif model.startswith("sky130_fd_sc_"):
            totals.setdefault("standard_cells", []).append(model)
        else:
            raise NetlistError(f"{name}: unknown device or subcircuit {model}")
    return totals


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--cells", nargs="+", required=True)
    options = parser.parse_args(arguments)
    try:
        cells = read(options.netlists)
        print(f"{'cell':28} {'transistors':>11} {'gate um2':>10} {'resistor um2':>12} {'mim um2':>9}")
        for name in options.cells:
            totals = area(cells, name)
            print(f"{name:28} {totals['transistors']:11.0f} {totals['gate']:10.1f} "
                  f"{totals['resistor']:12.1f} {totals['mim']:9.1f}")
            for model in sorted(set(totals.get("standard_cells", []))):
                print(f"{'':28} kit cell {model}: {totals['standard_cells'].count(model)}")
    except (NetlistError, OSError) as error:
        sys.exit(f"device_area: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
