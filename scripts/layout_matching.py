#!/usr/bin/env python3
"""Drawn matching of the capacitor array and of the OTA's input pair, read from the device records
of the flat extraction that `make extracted` writes (scripts/extract_flat.tcl): what each unit and
finger is comes from the nets it reaches, and where it sits from its device record.

    python3 scripts/layout_matching.py [EXT...]

Each file is CELL_flat.ext, whose name gives its cell (laiqor_mdac_array or laiqor_ota). With no
file, both leaves' records under build/extracted are checked. The exit status is 1 when a check
fails and 2 when a file can't be read.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("laiqor_mdac_array", "laiqor_ota")

# Magic's sky130A grid is 5 nm. The scale line is the one that grid was read with (a finger of the
# input pair at its drawn place), so another scale stops the check rather than rescaling it.
UNIT_UM = 0.005
SCALE_LINE = "scale 1000 1 500000"

# Every placement snaps to the 5 nm grid, so matched centroids can differ by a grid step. Two steps
# is far below the smallest pattern error: one Cs unit exchanged with the Cf unit beside it puts
# the centroids half a row pitch apart (4.75 um), and one finger of the pair exchanged with its
# neighbour of the other device puts them half a finger pitch apart (0.645 um).
TOLERANCE_UM = 0.010

MIM = "sky130_fd_pr__cap_mim_m3_1"

# counts of the drawn design
UNITS_PER_GROUP = 4
ACTIVE_UNITS = 32
DUMMY_UNITS = 28
PAIR_FINGERS = 4
PAIR_DUMMIES_EACH_END = 2

DEVICE = re.compile(r"^device\s+(\w+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(.*)$")
PARAMETER = re.compile(r"^(\w+)=(-?\d+)$")
TERMINAL = re.compile(r'\s*"([^"]+)"\s+(\d+)\s+([^"\s]\S*)')


class Unreadable(Exception):
    pass


class Device:
    def __init__(self, kind, model, x, y, values, substrate, terminals):
        self.kind = kind
        self.model = model
        self.x = x
        self.y = y
        self.values = values
        self.substrate = substrate
        self.terminals = terminals

    def centre(self):
        """Centre of a unit whose device record gives its lower-left corner and its w and l."""
        w = self.values.get("w")
        length = self.values.get("l")
        if w is None or length is None:
            raise Unreadable(f"{self.model} at ({self.x:.3f}, {self.y:.3f}) um has no w or l")
        # The record does not say which of w and l runs along x, so only square units have a
        # centre known from it.
        if abs(w - length) > UNIT_UM / 2:
            raise Unreadable(f"{self.model} at ({self.x:.3f}, {self.y:.3f}) um is not square")
        return self.x + w / 2, self.y + length / 2


def parse_device(line):
    match = DEVICE.match(line)
    if not match:
        raise Unreadable(f"unreadable device record: {line.strip()}")
    kind, model, x1, y1, _, _, rest = match.groups()
    head, quote, tail = rest.partition('"')
    if not quote:
        raise Unreadable(f"device record without nets: {line.strip()}")
    values = {}
    for word in head.split():
        parameter = PARAMETER.match(word)
        if not parameter:
            raise Unreadable(f"unreadable parameter '{word}' in: {line.strip()}")
        values[parameter.group(1)] = int(parameter.group(2)) * UNIT_UM
    substrate, quote, tail = tail.partition('"')
    if not quote or not substrate:
        raise Unreadable(f"device record without a substrate net: {line.strip()}")
    terminals = []
    position = 0
    while position < len(tail):
        terminal = TERMINAL.match(tail, position)
        if not terminal:
            raise Unreadable(f"unreadable terminal '{tail[position:].strip()}' in: {line.strip()}")
        terminals.append(terminal.group(1))
        position = terminal.end()
        if not tail[position:].strip():
            break
    if len(terminals) < 2:
        raise Unreadable(f"device record with fewer than two terminals: {line.strip()}")
    return Device(kind, model, int(x1) * UNIT_UM, int(y1) * UNIT_UM, values, substrate, terminals)


def parse_ext(text):
    """Device records of a flat .ext file."""
    devices = []
    scale_seen = False
    for line in text.splitlines():
        word = line.split(" ", 1)[0]
        if word == "scale":
            if line.strip() != SCALE_LINE:
                raise Unreadable(f"unexpected '{line.strip()}', expected '{SCALE_LINE}'")
            scale_seen = True
        elif word in ("use", "fet"):
            raise Unreadable(f"'{word}' record in what should be a flat extraction of devices")
        elif word == "device":
            devices.append(parse_device(line))
    if not scale_seen:
        raise Unreadable("no scale line")
    if not devices:
        raise Unreadable("no device records")
    return devices


def close(a, b):
    return abs(a[0] - b[0]) <= TOLERANCE_UM and abs(a[1] - b[1]) <= TOLERANCE_UM


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def distance(a, b):
    return ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5


def where(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def levels(values):
    """Distinct coordinates, equal within the tolerance."""
    out = []
    for value in sorted(values):
        if not out or value - out[-1] > TOLERANCE_UM:
            out.append(value)
    return out


class Report:
    def __init__(self):
        self.lines = []
        self.failed = 0
        self.checks = 0

    def check(self, passed, text, details=()):
        self.checks += 1
        if not passed:
            self.failed += 1
        self.lines.append(f"{'pass' if passed else 'FAIL'}  {text}")
        self.lines.extend(f"      {detail}" for detail in details)


def switch_links(devices):
    """For each net, the (gate, far net) pairs of the transistors whose channel it ends."""
    links = defaultdict(list)
    for device in devices:
        if "fet" not in device.model:
            continue
        if len(device.terminals) != 3:
            raise Unreadable(f"{device.model} at {where((device.x, device.y))} has "
                             f"{len(device.terminals)} terminals, not 3")
        gate, source, drain = device.terminals
        links[source].append((gate, drain))
        links[drain].append((gate, source))
    return links


def classify_unit(unit, links):
    """('dummy', None, None, None) or ('active', set, side, role) from the unit's nets, or a reason
    it can't be classified."""
    top, bottom = unit.terminals[0], unit.terminals[1]
    if top == "avss" and bottom == "avss":
        return ("dummy", None, None, None), None
    summing = [(gate, far) for gate, far in links[top]
               if gate.endswith("_topsum") and far in ("sump", "sumn")]
    if len(summing) != 1:
        return None, (f"top plate on {top} reaches {len(summing)} summing-node switches, "
                      f"bottom plate on {bottom}")
    gate, far = summing[0]
    group = gate[: -len("_topsum")]
    side = far[-1]
    outputs = [(g, f) for g, f in links[bottom] if g in (f"{group}_csout", f"{group}_cfout")]
    roles = {"Cs" if g.endswith("csout") else "Cf" for g, _ in outputs}
    if len(roles) != 1:
        return None, (f"top plate on {far} through {gate}, bottom plate on {bottom} reaches "
                      f"{len(outputs)} output switches of set {group.upper()}")
    role = roles.pop()
    reached = {f for _, f in outputs}
    if reached != {f"out{side}"}:
        return None, (f"top plate on {far} but bottom plate switched to "
                      f"{', '.join(sorted(reached))}")
    return ("active", group.upper(), side, role), None


def check_array(devices, report):
    units = [d for d in devices if d.model == MIM]
    links = switch_links(devices)
    active = defaultdict(list)
    dummies = []
    unclassified = []
    for unit in units:
        point = unit.centre()
        label, reason = classify_unit(unit, links)
        if label is None:
            unclassified.append(f"unit at {where(point)}: {reason}")
        elif label[0] == "dummy":
            dummies.append(point)
        else:
            active[label[1:]].append(point)

    count = sum(len(points) for points in active.values())
    report.check(not unclassified and count == ACTIVE_UNITS and len(dummies) == DUMMY_UNITS,
                 f"array: {len(units)} MIM units, {count} active (expected {ACTIVE_UNITS}), "
                 f"{len(dummies)} dummies on avss (expected {DUMMY_UNITS}), "
                 f"{len(unclassified)} unclassified", unclassified)

    # centroids per set and side
    for group in ("A", "B"):
        for side in ("p", "n"):
            cs = active.get((group, side, "Cs"), [])
            cf = active.get((group, side, "Cf"), [])
            counts = f"{len(cs)} Cs and {len(cf)} Cf units, expected {UNITS_PER_GROUP} each"
            if not cs or not cf:
                report.check(False, f"set {group} {side}: no centroid ({counts})")
                continue
            gap = distance(centroid(cs), centroid(cf))
            report.check(gap <= TOLERANCE_UM and len(cs) == len(cf) == UNITS_PER_GROUP,
                         f"set {group} {side}: Cs-Cf centroid distance {gap:.3f} um "
                         f"(limit {TOLERANCE_UM:.3f} um, {counts})")

    # dummy ring on the border of the active grid, one pitch out
    points = [p for group in active.values() for p in group]
    if not points:
        report.check(False, "dummy ring: no active units to place it around")
        report.check(False, "mirror: no active units")
        return
    columns = levels(p[0] for p in points)
    rows = levels(p[1] for p in points)
    if len(columns) < 2 or len(rows) < 2:
        report.check(False, f"dummy ring: active units on {len(columns)} columns and "
                            f"{len(rows)} rows")
    else:
        columns = [2 * columns[0] - columns[1]] + columns + [2 * columns[-1] - columns[-2]]
        rows = [2 * rows[0] - rows[1]] + rows + [2 * rows[-1] - rows[-2]]
        ring = [(x, y) for x in columns for y in rows
                if x in (columns[0], columns[-1]) or y in (rows[0], rows[-1])]
        missing = [place for place in ring if not any(close(place, d) for d in dummies)]
        stray = [d for d in dummies if not any(close(place, d) for place in ring)]
        details = [f"no dummy on avss at {where(p)}" for p in missing]
        details += [f"dummy off the ring at {where(p)}" for p in stray]
        report.check(not missing and not stray and len(ring) == DUMMY_UNITS,
                     f"dummy ring: {len(ring) - len(missing)} of {len(ring)} places around the "
                     f"active units hold a unit with both plates on avss (expected {DUMMY_UNITS})",
                     details)

    # set B mirrors set A about the array's axis
    axis = (min(p[0] for p in points) + max(p[0] for p in points)) / 2
    details = []
    matched = 0
    total = 0
    for (group, side, role), places in sorted(active.items()):
        if group != "A":
            continue
        mirrored = active.get(("B", side, role), [])
        for x, y in places:
            total += 1
            if any(close((2 * axis - x, y), other) for other in mirrored):
                matched += 1
            else:
                details.append(f"set A {side} {role} at {where((x, y))} has no set B {side} {role} "
                               f"at {where((2 * axis - x, y))}")
    expected = 4 * UNITS_PER_GROUP
    report.check(not details and total == expected,
                 f"mirror: {matched} of {total} set A units (expected {expected}) have a set B unit "
                 f"of like role and side at the mirrored place about x = {axis:.3f} um", details)


def check_ota(devices, report):
    fingers = {net: [d for d in devices if "fet" in d.model and d.terminals[0] == net]
               for net in ("inp", "inn")}
    counts = (f"{len(fingers['inp'])} inp and {len(fingers['inn'])} inn fingers, "
              f"expected {PAIR_FINGERS} each")
    everything = fingers["inp"] + fingers["inn"]
    if not fingers["inp"] or not fingers["inn"]:
        report.check(False, f"input pair: no centroid ({counts})")
        report.check(False, "input pair dummies: no pair to place them around")
        return
    # the fingers' lower-left corners stand for their centres only when every finger has one size
    sizes = {(d.model, d.values.get("w"), d.values.get("l")) for d in everything}
    sources = set.intersection(*(set(d.terminals[1:]) for d in everything))
    if len(sizes) != 1 or len(sources) != 1:
        report.check(False, f"input pair: {len(sizes)} finger sizes and {len(sources)} common "
                            f"source nets, expected one of each ({counts})")
        report.check(False, "input pair dummies: no common source to tie them to")
        return
    gap = distance(centroid([(d.x, d.y) for d in fingers["inp"]]),
                   centroid([(d.x, d.y) for d in fingers["inn"]]))
    report.check(gap <= TOLERANCE_UM and len(fingers["inp"]) == len(fingers["inn"]) == PAIR_FINGERS,
                 f"input pair: inp-inn centroid distance {gap:.3f} um "
                 f"(limit {TOLERANCE_UM:.3f} um, {counts})")

    # dummies with every terminal on the common source, in the pair's row
    tail = sources.pop()
    row = levels(d.y for d in everything)
    dummies = [d for d in devices if "fet" in d.model and set(d.terminals) == {tail}
               and any(abs(d.y - y) <= TOLERANCE_UM for y in row)]
    west = [d for d in dummies if d.x < min(f.x for f in everything)]
    east = [d for d in dummies if d.x > max(f.x for f in everything)]
    between = len(dummies) - len(west) - len(east)
    report.check(len(west) == len(east) == PAIR_DUMMIES_EACH_END and not between,
                 f"input pair dummies: {len(west)} west and {len(east)} east of the pair's fingers, "
                 f"{between} between them (expected {PAIR_DUMMIES_EACH_END} at each end, "
                 f"gate, source and drain on the common source)")


def check(paths):
    report = Report()
    for path in paths:
        cell = Path(path).stem.removesuffix("_flat")
        if cell not in CELLS:
            raise Unreadable(f"{path}: no matching rules for a cell named {cell}")
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise Unreadable(f"{path}: {error.strerror.lower()}") from None
        devices = parse_ext(text)
        if cell == "laiqor_mdac_array":
            check_array(devices, report)
        else:
            check_ota(devices, report)
    return report


def main(argv):
    paths = argv or [str(ROOT / "build" / "extracted" / cell / f"{cell}_flat.ext") for cell in CELLS]
    try:
        report = check(paths)
    except Unreadable as error:
        print(f"error: {error}")
        return 2
    print("\n".join(report.lines))
    print(f"layout matching: {report.checks} checks, {report.failed} failed")
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
