"""Capacitance that a drawn parent adds beyond its leaves, as a subcircuit for a bench that joins
the leaves itself.

Each capacitance between two of the parent's own nets is taken from the parent's flat extraction,
less what the leaves' own flat extractions give between the same nets (each leaf's ports renamed
to the nets its instance joins them to). What is left is the straps and pins of the parent and the
coupling between its leaves, which is what the leaves' own extractions never see. A difference can
be negative where a strap shields a leaf's wire, and is kept so. Couplings from a parent net to a
net inside a leaf can't be placed on a leaf's ports; they are summed and named in the file's
header instead of being dropped silently.

    python3 scripts/strap_caps.py HIERARCHY CORE_EXTRACTED OUT LEAF_SCHEMATIC LEAF_EXTRACTED ...

HIERARCHY is the parent's SPICE (one .subckt with an instance of each leaf), CORE_EXTRACTED its
flat extraction, and each leaf is given by its xschem netlist (for the port order) and its flat
extraction. Anything that can't be read, a leaf port or parent net missing from an extraction, or a
result with no capacitance stops the script with an error and writes nothing.
"""

import collections
import re
import sys

VALUE = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}

# below this a difference is the rounding of the extraction's printed figures
FLOOR_FF = 5e-4


class Unreadable(Exception):
    pass


def logical_lines(text, prefix=""):
    """Lines with their '+' continuations joined; with a prefix, only lines that carry it."""
    joined = []
    for line in text.splitlines():
        if prefix:
            if not line.startswith(prefix):
                continue
            line = line[len(prefix):]
        if line.startswith("+"):
            if not joined:
                raise Unreadable("a continuation line opens the file")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def femtofarads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise Unreadable(f"capacitance '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def hierarchy(text):
    """The parent's name and ports, and each leaf instance's nets by cell name."""
    parent = None
    instances = {}
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if parent is not None:
                raise Unreadable("more than one .subckt")
            if len(words) < 3:
                raise Unreadable("a .subckt line with no ports")
            parent = (words[1], words[2:])
        elif words[0][0] in "xX":
            cell = words[-1]
            if cell in instances:
                raise Unreadable(f"{cell} is placed twice, so its nets are ambiguous")
            instances[cell] = words[1:-1]
    if parent is None:
        raise Unreadable("no .subckt line")
    if not instances:
        raise Unreadable("no leaf instances")
    return parent, instances


def xschem_ports(text):
    """xschem writes a top cell's .subckt as '**.subckt' with '*+' continuations."""
    lines = []
    for line in text.splitlines():
        if line.startswith("**.subckt") or line.startswith(".subckt"):
            lines = [line.lstrip("*")]
        elif lines and (line.startswith("*+") or line.startswith("+")):
            lines.append(line.lstrip("*")[1:])
        elif lines:
            break
    if not lines:
        raise Unreadable("no .subckt line")
    words = " ".join(lines).split()
    if len(words) < 3:
        raise Unreadable("a .subckt line with no ports")
    return words[1], words[2:]


def capacitances(text, rename):
    """Capacitance between each pair of nets (renamed), and the nets that appear at all."""
    pairs = collections.defaultdict(float)
    seen = set()
    count = 0
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise Unreadable(f"a capacitor line that this script can't read: {line}")
        first, second = rename.get(words[1], words[1]), rename.get(words[2], words[2])
        seen.update((first, second))
        count += 1
        if first != second:
            pairs[frozenset((first, second))] += femtofarads(words[3])
    if not count:
        raise Unreadable("an extraction with no capacitances")
    return pairs, seen


def nets_of_devices(text, rename):
    """Every net named on any element line, so that a port with no capacitance still counts."""
    seen = set()
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xXcCrR":
            for word in words[1:]:
                if "=" in word:
                    break
                seen.add(rename.get(word, word))
    return seen


def straps(hierarchy_text, core_text, leaves):
    (parent, ports), instances = hierarchy(hierarchy_text)
    own = list(ports)
    for nets in instances.values():
        for net in nets:
            if net not in own:
                own.append(net)

    core, core_seen = capacitances(core_text, {})
    missing = [net for net in own if net not in core_seen | nets_of_devices(core_text, {})]
    if missing:
        raise Unreadable(f"{parent}'s extraction has no net {', '.join(missing)}")

    leaf_total = collections.defaultdict(float)
    for schematic_text, extracted_text in leaves:
        cell, leaf_ports = xschem_ports(schematic_text)
        if cell not in instances:
            raise Unreadable(f"{parent} places no {cell}")
        nets = instances[cell]
        if len(nets) != len(leaf_ports):
            raise Unreadable(f"{cell} has {len(leaf_ports)} ports and its instance {len(nets)} nets")
        rename = dict(zip(leaf_ports, nets))
        pairs, seen = capacitances(extracted_text, rename)
        absent = [port for port, net in rename.items()
                  if net not in seen | nets_of_devices(extracted_text, rename)]
        if absent:
            raise Unreadable(f"{cell}'s extraction has no net {', '.join(absent)}")
        for pair, value in pairs.items():
            leaf_total[pair] += value
    placed = {cell for cell in instances}
    given = {xschem_ports(schematic_text)[0] for schematic_text, _ in leaves}
    if placed != given:
        raise Unreadable(f"no extraction given for {', '.join(sorted(placed - given))}")

    own_set = set(own)
    added = {}
    for pair in set(core) | set(leaf_total):
        if pair <= own_set:
            value = core.get(pair, 0.0) - leaf_total.get(pair, 0.0)
            if abs(value) >= FLOOR_FF:
                added[pair] = value

    # what each parent net gains towards nets inside a leaf, which no port can carry
    inside = collections.defaultdict(float)
    for source, sign in ((core, 1.0), (leaf_total, -1.0)):
        for pair, value in source.items():
            if len(pair) == 2 and len(pair & own_set) == 1:
                (net,) = pair & own_set
                inside[net] += sign * value
    if not added:
        raise Unreadable(f"{parent} adds no capacitance beyond its leaves")
    return parent, own, added, inside


def render(parent, own, added, inside, sources):
    order = {net: index for index, net in enumerate(own)}
    rows = sorted(added.items(), key=lambda item: sorted(order[net] for net in item[0]))
    left = sorted(inside.items(), key=lambda item: -abs(item[1]))
    left_total = sum(abs(value) for _, value in left)
    lines = [f"* {parent}'s straps beyond its leaves, written by scripts/strap_caps.py from "
             f"{', '.join(sources)}",
             f"* {len(rows)} capacitances, {sum(added.values()):.4g} fF in all; differences under "
             f"{FLOOR_FF * 1000:g} aF are left out",
             f"* left out, to nets inside a leaf: {left_total:.4g} fF in all"
             + (f", most on {left[0][0]} ({left[0][1]:.4g} fF)" if left else ""),
             f".subckt {parent}_straps {' '.join(own)}"]
    for index, (pair, value) in enumerate(rows, 1):
        first, second = sorted(pair, key=order.get)
        lines.append(f"cstrap{index} {first} {second} {value:.5g}f")
    lines.append(f".ends {parent}_straps")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 6 or (len(argv) - 4) % 2:
        sys.exit("usage: strap_caps.py HIERARCHY CORE_EXTRACTED OUT "
                 "LEAF_SCHEMATIC LEAF_EXTRACTED [LEAF_SCHEMATIC LEAF_EXTRACTED ...]")
    hierarchy_path, core_path, target = argv[1:4]
    leaf_paths = list(zip(argv[4::2], argv[5::2]))
    try:
        with open(hierarchy_path) as handle:
            hierarchy_text = handle.read()
        with open(core_path) as handle:
            core_text = handle.read()
        leaves = []
        for schematic_path, extracted_path in leaf_paths:
            with open(schematic_path) as first, open(extracted_path) as second:
                leaves.append((first.read(), second.read()))
        parent, own, added, inside = straps(hierarchy_text, core_text, leaves)
    except (OSError, Unreadable) as error:
        sys.exit(f"strap_caps: {error}")
    sources = [core_path] + [path for _, path in leaf_paths]
    with open(target, "w") as handle:
        handle.write(render(parent, own, added, inside, sources))
    print(f"{parent}: {len(added)} strap capacitances, {sum(added.values()):.4g} fF in all")


if __name__ == "__main__":
    main(sys.argv)
