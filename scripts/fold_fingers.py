"""Join the fingers of each transistor in a flat Magic extraction.

Magic extracts every finger of a multi-finger transistor as a device of its own. The fingers of
one device share their gate, bulk, model, length and finger width, and join the same two nets at
source and drain (either way round). This script writes them back as one instance of the finger
with a multiplier, as the kit's schematic symbols write a multiplied device:

    w, l   = the finger's width and length, so that the kit's model sees each finger as drawn
    m      = number of fingers (ngspice multiplies the finger's currents and charges by m)
    mult   = the same number, which the kit's mismatch takes as 1/sqrt(w*l*mult), so that one draw
             for the device has the spread of the fingers' draws together
    ad, pd = the fingers' areas and perimeters on the device's drain net, over m (the mean finger)
    as, ps = the same on its source net

so that the simulator evaluates one transistor where the layout has one. Capacitors, resistors and
the parasitic capacitances are copied unchanged, and the subcircuit takes the cell's name.

    python3 scripts/fold_fingers.py CELL IN.spice OUT.spice

A line that this script can't read stops it with an error: nothing is dropped silently. A
transistor's parameters must be w, l, ad, as, pd and ps, which Magic writes for every finger, with
nf, m or mult allowed only at 1. Any other parameter, or a device already folded or multiplied,
stops the script with the device and the parameter named, because it would have no place to put it.
"""

import re
import sys

TRANSISTOR = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")


class Unreadable(Exception):
    pass


def join_continuations(lines):
    """SPICE '+' lines belong to the line above them."""
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+"):
            if not joined:
                raise Unreadable("a continuation line opens the file")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


NEEDED = ("w", "l", "ad", "as", "pd", "ps")
MULTIPLIERS = ("m", "mult")


def parameters(text):
    """The finger's parameters by lower-case name."""
    values = {}
    for name, value in PARAMETER.findall(text):
        name = name.lower()
        if name in values:
            raise Unreadable(f"parameter {name} given twice")
        try:
            values[name] = float(value)
        except ValueError as error:
            raise Unreadable(f"parameter {name}={value} is not a number") from error
    rest = PARAMETER.sub("", text).strip()
    if rest:
        raise Unreadable(f"unexpected words '{rest}'")
    for name in values:
        if name not in NEEDED + MULTIPLIERS + ("nf",):
            raise Unreadable(f"unknown parameter {name}")
    for needed in NEEDED:
        if needed not in values:
            raise Unreadable(f"no {needed}")
    for name in ("nf",) + MULTIPLIERS:
        if values.get(name, 1) != 1:
            raise Unreadable(f"{name}={values[name]:g}, a device that is already folded or multiplied")
    return values


def fold(lines, cell):
    """Return the netlist with each device's fingers joined, and the count before and after."""
    body = []
    devices = {}
    order = []
    fingers = 0
    subckt_seen = False
    for line in join_continuations(lines):
        if line.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise Unreadable("a .subckt line with no name")
            body.append(" ".join([".subckt", cell] + words[2:]))
            subckt_seen = True
            continue
        match = TRANSISTOR.match(line)
        if match:
            name, drain, gate, source, bulk, model, rest = match.groups()
            try:
                values = parameters(rest)
            except Unreadable as error:
                raise Unreadable(f"{name}: {error}") from None
            key = (model, gate, bulk, frozenset((drain, source)), values["w"], values["l"])
            if key not in devices:
                devices[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                                "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
                body.append(key)
            device = devices[key]
            same_way = drain == device["drain"]
            device["fingers"] += 1
            device["ad"] += values["ad"] if same_way else values["as"]
            device["pd"] += values["pd"] if same_way else values["ps"]
            device["as"] += values["as"] if same_way else values["ad"]
            device["ps"] += values["ps"] if same_way else values["pd"]
            fingers += 1
            continue
        if line.startswith("X") and "fet" in line:
            raise Unreadable(f"a transistor line that this script can't read: {line}")
        if line.startswith(("X", "C", "R", ".ends", "*")) or not line.strip():
            body.append(line)
            continue
        raise Unreadable(f"a line that this script can't read: {line}")
    if not subckt_seen:
        raise Unreadable("no .subckt line")
    out = []
    for item in body:
        if isinstance(item, tuple):
            model, gate, bulk, _, width, length = item
            d = devices[item]
            n = d["fingers"]
            out.append(f"{d['name']} {d['drain']} {gate} {d['source']} {bulk} {model} "
                       f"w={width:.6g} l={length:.6g} "
                       f"ad={d['ad'] / n:.6g} as={d['as'] / n:.6g} "
                       f"pd={d['pd'] / n:.6g} ps={d['ps'] / n:.6g} mult={n} m={n}")
        else:
            out.append(item)
    return out, fingers, len(order)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: fold_fingers.py CELL IN.spice OUT.spice")
    cell, source, target = argv[1:]
    try:
        with open(source) as handle:
            lines = handle.readlines()
        out, fingers, folded = fold(lines, cell)
    except (OSError, Unreadable) as error:
        sys.exit(f"fold_fingers: {source}: {error}")
    with open(target, "w") as handle:
        handle.write(f"* {cell}, extracted flat by Magic (scripts/extract_flat.tcl), fingers joined by "
                     f"scripts/fold_fingers.py: {fingers} fingers in {folded} transistors\n")
        handle.write("\n".join(out) + "\n")
    print(f"{cell}: {fingers} fingers in {folded} transistors")


if __name__ == "__main__":
    main(sys.argv)
