"""Block runs for the error model: transistor decks through the run's models and netlists."""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
NGSPICE_TIMEOUT = 1200

# core clock, in ns from the start of a period, as the settle bench drives it
PERIOD = 333.333
PH1_ON = 2.0
PH1_OFF = 164.17
PH2_ON = 168.67
PH2_OFF = 331.33
EARLY = 1.5
EDGE = 0.5
AMPLIFY_READ = 150.0

# amplify halves held this long past their read for the settled value of the settling fraction
SETTLE_HOLD = 600.0

# Core transient step limit in ns. Halved to 1 ns at ss_cold on an earlier table of 14 us in one run,
# it moved the residues by 20 uV at most and took 56 CPU-s against 39.
CORE_MAX_STEP = 2.0

AGREEMENT_LEVELS = [(-0.76, -1), (-0.5, -1), (-0.3, -1), (-0.2, -1), (-0.2, 0), (-0.1, 0), (0.0, 0),
                    (0.1, 0), (0.2, 0), (0.2, 1), (0.3, 1), (0.5, 1), (0.76, 1)]

DAC_GATES = {1: "dacp", 0: "dacz", -1: "dacm"}
SET_GATES = ["topcm", "topsum", "vin", "vin_b", "csout", "csout_b", "cfout", "cfout_b",
             "dacp", "dacp_b", "dacz", "dacz_b", "dacm", "dacm_b", "rst", "rst_b"]
CORE_PORTS = (["avdd", "0", "vinp", "vinn", "outp", "outn", "sump", "sumn", "vrefp", "vrefn", "vcm",
               "vcmi"] + ["a_" + gate for gate in SET_GATES] + ["b_" + gate for gate in SET_GATES]
              + ["otarst", "otarst_b", "ibias", "ota_ph1", "ota_ph2", "rst"])

# the capacitor runs' static gates, one configuration at a time: a set's top plates on the summing
# node with its Cs on the references through the d = +1 switches and its Cf on the outputs that the
# converter reset holds (amplify), or with both bottom plates on the inputs (track)
CAPS_CONFIGS = [("A", "amplify", {"a_topsum", "a_dacp", "a_cfout", "b_topcm", "b_rst", "rst", "ota_ph2"}),
                ("A", "track", {"a_topsum", "a_vin", "b_topcm", "b_rst", "rst", "ota_ph2"}),
                ("B", "amplify", {"b_topsum", "b_dacp", "b_cfout", "a_topcm", "a_rst", "rst", "ota_ph2"}),
                ("B", "track", {"b_topsum", "b_vin", "a_topcm", "a_rst", "rst", "ota_ph2"})]
CAPS_FREQUENCY = 1e3

# the offset run's static gates: converter reset released, both sets' top plates on vcmi and off the
# summing nodes, bottom plates on vcm, the CMFB refresh in ph1 as in the OTA bench
OFFSET_CONFIG = ("both", "offset", {"a_topcm", "a_rst", "b_topcm", "b_rst", "ota_ph1"})
STATIC_CONFIGS = CAPS_CONFIGS + [OFFSET_CONFIG]

# the cycles of set A before each memory cycle of set B: input level and decision, a reference
# (zero residue, d = 0) at each end
MEMORY_CYCLES = [("reference", 0.0, 0), ("residue_plus_800mv", 0.4, 0), ("residue_minus_800mv", -0.4, 0),
                 ("decision_minus", -0.4, -1), ("decision_plus", 0.4, 1),
                 ("residue_plus_800mv_decision_minus", 0.0, -1), ("reference", 0.0, 0)]

ERROR_LINE = re.compile(r"^\s*(error|fatal)|error:|fatal error", re.IGNORECASE)
VALUE_LINE = re.compile(r"^(\w+) = (.*)$")


class MeasurementError(RuntimeError):
    pass


# parsing

def read_values(text, names):
    """The named 'name = number ...' lines of a log, each exactly once, as floats or lists."""
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        fields = match.group(2).split()
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"garbled value for {name}: {match.group(2)!r}") from None
        if not numbers or not all(math.isfinite(number) for number in numbers):
            raise MeasurementError(f"garbled value for {name}: {match.group(2)!r}")
        found[name] = numbers[0] if len(numbers) == 1 else numbers
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("missing values: " + ", ".join(missing))
    return found


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"empty {path.name}")
    header = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"garbled number in {path.name}") from None
    if data.ndim != 2 or len(data) < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"garbled table in {path.name}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"non-finite value in {path.name}")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasurementError(f"{path.name} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasurementError(f"time {time:.4g} outside the run")
    return float(np.interp(time, times, values))


def mean_over(times, values, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} outside the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    level = np.interp(grid, times, values)
    return float(np.trapezoid(level, grid) / (stop - start))


def header_temperature(header_text):
    matches = re.findall(r"^\.temp\s+(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if len(matches) != 1:
        raise MeasurementError("the header gives no single .temp")
    return float(matches[0])


def header_supply(header_text):
    matches = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
    if len(matches) != 1:
        raise MeasurementError("the header gives no single vdd")
    return float(matches[0])


# running

def prepare_deck(text, header, netlist, root):
    title, _, body = text.partition("\n")
    if not title.strip() or not body:
        raise MeasurementError("a deck needs a title line and a body")
    body = body.replace("$ROOT", str(root))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(name, directory, header, netlist, root, extra=None):
    directory = Path(directory)
    text = (Path(root) / "benches" / f"{name}.sp").read_text()
    deck = directory / f"{name}.sp"
    deck.write_text(prepare_deck(text, Path(header).resolve(), Path(netlist).resolve(), Path(root).resolve()))
    for filename, content in (extra or {}).items():
        (directory / filename).write_text(content)
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise MeasurementError(f"{name} failed: {detail} (see {log})")
    return text


# OTA

OTA_LEVELS = 9
OTA_QUANTITIES = ("level", "out_diff", "out_cm", "in_diff", "in_cm", "vcm", "vcmi", "gain")


def ota_names():
    names = ["ota_levels"]
    for index in range(OTA_LEVELS):
        names += [f"ota_{quantity}_{index}" for quantity in OTA_QUANTITIES]
    return names


def ota_from_values(values):
    if int(values["ota_levels"]) != OTA_LEVELS:
        raise MeasurementError("the OTA deck ran a different number of levels")
    rows = [{quantity: values[f"ota_{quantity}_{index}"] for quantity in OTA_QUANTITIES} for index in range(OTA_LEVELS)]
    for row in rows:
        # the output at its level and both common modes where the loop puts them, not on the clamp
        if (abs(row["out_diff"] - row["level"]) > 0.01 or abs(row["out_cm"] - row["vcm"]) > 0.05
                or abs(row["in_cm"] - row["vcmi"]) > 0.05):
            raise MeasurementError(f"OTA operating point at {row['level']} V is not the working state")
    return {"levels_v": [row["out_diff"] for row in rows], "gain": [row["gain"] for row in rows],
            "offset_v": ota_offset(rows)}


def ota_offset(rows):
    """Differential input that brings the differential output to zero, between the two levels round it."""
    rows = sorted(rows, key=lambda row: row["out_diff"])
    for lower, upper in zip(rows, rows[1:]):
        if lower["out_diff"] <= 0 <= upper["out_diff"] and upper["out_diff"] > lower["out_diff"]:
            fraction = -lower["out_diff"] / (upper["out_diff"] - lower["out_diff"])
            return lower["in_diff"] + fraction * (upper["in_diff"] - lower["in_diff"])
    raise MeasurementError("no OTA level pair brackets a zero output")


def measure_ota(directory, header, netlist, root):
    text = run_deck("model_ota", directory, header, netlist, root)
    ota = ota_from_values(read_values(text, ota_names()))
    response = read_columns(Path(directory) / "model_ota_response.txt", ["frequency", "response_re", "response_im"])
    noise = read_columns(Path(directory) / "model_ota_noise.txt", ["frequency", "inoise_spectrum"])
    spectra = {"frequency": response["frequency"], "response": response["response_re"] + 1j * response["response_im"],
               "noise_frequency": noise["frequency"], "input_noise": noise["inoise_spectrum"]}
    return ota, spectra


# switch

SWITCH_LEVELS = [0.5, 0.7, 0.9, 1.1, 1.3]


def switch_from_values(values):
    levels, gates, tops = [], [], []
    for index in range(len(SWITCH_LEVELS)):
        levels.append(values[f"switch_level_{index}"])
        gates.append(values[f"switch_gate_{index}"])
        tops.append(values[f"switch_top_{index}"])
    if levels != SWITCH_LEVELS:
        raise MeasurementError("the switch deck ran other levels")
    if min(gates + tops) <= 0:
        raise MeasurementError("a switch resistance is not positive")
    # Cs and Cf each track through a gate of their own into the shared top-plate switch
    return {"levels_v": levels, "resistance_ohm": [gate / 2 + top for gate, top in zip(gates, tops)],
            "gate_ohm": gates, "top_ohm": tops}


def measure_switch(directory, header, netlist, root):
    text = run_deck("model_switch", directory, header, netlist, root)
    names = [f"switch_{quantity}_{index}" for index in range(len(SWITCH_LEVELS))
             for quantity in ("level", "gate", "top")]
    return switch_from_values(read_values(text, names))


# sub-ADC

def thresholds_from_values(values, supply):
    # select high picks the input path (first decision), low the residue path
    for select, level in (("1", supply), ("0", 0.0)):
        if abs(values[f"sub_adc_latch_select_{select}"] - level) > 0.1 * supply:
            raise MeasurementError(f"the sub-ADC select latch did not hold {level} V")
    result = {"high_v": values["sub_adc_high_select_0"], "low_v": values["sub_adc_low_select_0"],
              "high_first_v": values["sub_adc_high_select_1"], "low_first_v": values["sub_adc_low_select_1"]}
    # the bisection spans 0 to 0.6 V; an end of that range means that it ran off it
    for name, value in result.items():
        if not 0.001 < abs(value) < 0.599 or (value > 0) != name.startswith("high"):
            raise MeasurementError(f"sub-ADC trip point {name} = {value} ran to the end of its range")
    return result


def measure_thresholds(directory, header, netlist, root):
    text = run_deck("model_sub_adc", directory, header, netlist, root)
    names = [f"sub_adc_{quantity}_select_{select}" for quantity in ("high", "low", "latch") for select in "10"]
    return thresholds_from_values(read_values(text, names), header_supply(Path(header).read_text()))


# core cycle tables

@dataclass
class Period:
    ph1: dict
    ph2: dict
    decision: int = 0
    level: float = 0.0
    ota_reset: bool = True
    hold: float = 0.0
    tag: tuple = ()
    start: float = 0.0

    @property
    def length(self):
        return PERIOD + self.hold

    def ph1_off(self):
        return self.start + PH1_OFF + self.hold

    def ph2_window(self):
        return self.start + PH2_ON + self.hold, self.start + PH2_OFF + self.hold


ROLE_GATES = {"track": ["topcm", "vin"], "sample": ["topcm", "csout", "cfout"], "reset": ["topcm", "rst"],
              "amplify": ["topsum", "cfout"]}


def conversion(periods, name, level, decision, tag, hold=0.0):
    """The converter's P10, P11, P0 and P1, with the named set in set A's place."""
    other = "b" if name == "a" else "a"
    periods += [Period({}, {"a": "reset", "b": "reset"}, level=level, tag=(tag, "P10")),
                Period({name: "track"}, {name: "track"}, level=level, ota_reset=False, tag=(tag, "P11")),
                Period({name: "track"}, {other: "reset"}, level=level, tag=(tag, "P0")),
                Period({name: "amplify", other: "sample"}, {name: "reset"}, decision=decision, level=level,
                       hold=hold, tag=(tag, "amplify"))]


def memory_cycles(periods, level, decision, tag):
    """Set A amplifies a sample of the level with the decision while set B tracks a zero input. Set B
    then amplifies it with d = 0 after one idle half, as one residue cycle follows another."""
    periods += [Period({"a": "track"}, {"b": "reset"}, level=level, tag=(tag, "track")),
                Period({"a": "amplify", "b": "track"}, {"a": "reset"}, decision=decision, tag=(tag, "previous")),
                Period({"b": "amplify", "a": "sample"}, {"b": "reset"}, tag=(tag, "amplify"))]


def placed(periods):
    time = PERIOD
    for period in periods:
        period.start = time
        time += period.length
    return periods, time


def parameter_schedule():
    """Reset period, zero-input conversions of each set and decision, then the memory cycles."""
    periods = []
    # every d = 0 conversion follows a near-zero residue with d = 0
    for decision in (0, 1, -1):
        for name in ("a", "b"):
            conversion(periods, name, 0.0, decision, ("zero", name, decision),
                       SETTLE_HOLD if decision == -1 else 0.0)
    for index, (_, level, decision) in enumerate(MEMORY_CYCLES):
        memory_cycles(periods, level, decision, ("memory", index))
    return placed(periods)


def agreement_schedule():
    periods = []
    for index, (level, decision) in enumerate(AGREEMENT_LEVELS):
        conversion(periods, "a", level, decision, ("agreement", index))
    return placed(periods)


def gate_intervals(periods):
    """On-intervals of every core gate, in ns; the reset period holds from time zero."""
    intervals = {name: [] for name in CORE_PORTS[12:] if name != "ibias"}
    for name in ("a_topcm", "a_rst", "b_topcm", "b_rst", "otarst", "rst"):
        intervals[name].append((0.0, PH2_OFF))
    intervals["ota_ph1"].append((PH1_ON, PH1_OFF))
    intervals["ota_ph2"].append((PH2_ON, PH2_OFF))
    for period in periods:
        ph1 = (period.start + PH1_ON, period.ph1_off())
        ph2 = period.ph2_window()
        intervals["ota_ph1"].append(ph1)
        intervals["ota_ph2"].append(ph2)
        if period.ota_reset:
            intervals["otarst"].append(ph2)
        for half, window in ((period.ph1, ph1), (period.ph2, ph2)):
            for name, role in half.items():
                gates = list(ROLE_GATES[role])
                if role == "amplify":
                    gates.append(DAC_GATES[period.decision])
                for gate in gates:
                    stop = window[1] - EARLY if gate == "topcm" and role in ("track", "sample") else window[1]
                    intervals[f"{name}_{gate}"].append((window[0], stop))
    return intervals


def pwl_points(intervals, inverted=False):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = []
    ordered = sorted(intervals)
    for (start, stop), following in zip(ordered, ordered[1:] + [None]):
        if following and following[0] < stop + EDGE:
            raise MeasurementError("gate pulses overlap")
    if ordered and ordered[0][0] <= 0:
        points.append((0.0, high))
    else:
        points.append((0.0, low))
    for start, stop in ordered:
        if start > 0:
            points += [(start, low), (start + EDGE, high)]
        points += [(stop, high), (stop + EDGE, low)]
    return points


def format_pwl(points):
    return " ".join(f"{time:.2f}n {value}" for time, value in points)


def wrap(line, width=100):
    words, lines, current = line.split(" "), [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def core_drive(periods, stop):
    """Sources, buffers and the core instance for one cycle table. Every table gives the same
    instances in the same order, so that both runs of the deck draw the same mismatch sample."""
    intervals = gate_intervals(periods)
    lines = []
    for port in CORE_PORTS[12:]:
        if port == "ibias":
            continue
        base = port[:-2] if port.endswith("_b") else port
        pwl = format_pwl(pwl_points(intervals[base], inverted=port.endswith("_b")))
        on = [int((base in gates) != (base != port)) for _, _, gates in STATIC_CONFIGS]
        level = " + ".join(f"(caps_set == {index})*{value}" for index, value in enumerate(on))
        net = f"drive_{port}"
        lines.append(wrap(f"v{net} {net}_source 0 dc {{vdd*({level})}} pwl({pwl})"))
        lines.append(f"r{net} {net}_source {net}_in 200")
        lines.append(f"x{net} {net}_in 0 0 avdd avdd {net} sky130_fd_sc_hd__buf_2")

    inputs = []
    for sign, name in ((1, "vinp"), (-1, "vinn")):
        points = [(0.0, 0.9)]
        for period in periods:
            level = 0.9 + sign * period.level / 2
            if abs(level - points[-1][1]) > 1e-12:
                points += [(period.start, points[-1][1]), (period.start + 1.0, level)]
        inputs.append(wrap(f"{name}_source {name}_pin 0 dc 0.9 pwl(" +
                           " ".join(f"{time:.2f}n {value:.6f}" for time, value in points) + ")"))

    connections = [port if port == "ibias" else f"drive_{port}" for port in CORE_PORTS[12:]]
    instance = wrap("xmdac " + " ".join(CORE_PORTS[:12] + connections) + " laiqor_mdac")
    return "\n".join(["* written by model.blocks from its cycle table",
                      f".csparam step_time={0.1e-9} stop_time={stop * 1e-9:.6e} max_step={CORE_MAX_STEP * 1e-9}",
                      *inputs, *lines, instance, ""])


def capacitances(amplify, track, frequency=CAPS_FREQUENCY):
    """Cs, Cf and the summing node's other capacitance of one set and side. Each run gives the probe's,
    the reference's and the input's current over the summing-node voltage as (real, imaginary) pairs."""
    omega = 2 * math.pi * frequency
    total = -amplify[1] / omega
    sampling = amplify[3] / omega
    both = track[5] / omega
    feedback = both - sampling
    if min(total, sampling, feedback) <= 0:
        raise MeasurementError("a capacitance came out negative: a probe or port is wrong")
    return {"Cs": sampling, "Cf": feedback, "Cp": total - sampling - feedback}


def caps_names():
    return [f"caps_{side}_{index}" for side in ("p", "n") for index in range(len(CAPS_CONFIGS))]


def caps_from_values(values):
    caps = {"A": {}, "B": {}}
    for side in ("p", "n"):
        runs = {}
        for index, (name, configuration, _) in enumerate(CAPS_CONFIGS):
            parts = values[f"caps_{side}_{index}"]
            if not isinstance(parts, list) or len(parts) != 6:
                raise MeasurementError(f"caps_{side}_{index} needs six numbers")
            runs[name, configuration] = parts
        for name in ("A", "B"):
            caps[name][side] = capacitances(runs[name, "amplify"], runs[name, "track"])
    return caps


OFFSET_QUANTITIES = ("out_diff", "out_cm", "in_diff", "in_cm", "vcm", "vcmi")


def core_offset_names():
    return [f"core_offset_{quantity}" for quantity in OFFSET_QUANTITIES]


def core_offset(values, ota):
    """The core OTA's differential input offset from its dc loop, in which each output is fed back to
    its own input: out_diff = -A (in_diff - offset)."""
    row = {quantity: values[f"core_offset_{quantity}"] for quantity in OFFSET_QUANTITIES}
    if (abs(row["out_diff"]) > 0.05 or abs(row["out_cm"] - row["vcm"]) > 0.05
            or abs(row["in_cm"] - row["vcmi"]) > 0.05):
        raise MeasurementError("the core OTA's offset loop is not at its working state")
    # the loop feeds each output back unchanged, so a difference means the clamp took over
    if abs(row["in_diff"] - row["out_diff"]) > 1e-6:
        raise MeasurementError("the core OTA's offset loop ran on its clamp")
    gain = float(np.interp(row["out_diff"], ota["levels_v"], ota["gain"]))
    return row["in_diff"] + row["out_diff"] / gain


def same_draw(first, second):
    """Fails unless both runs of the core deck printed the same static readings exactly."""
    for name in first:
        if first[name] != second.get(name):
            raise MeasurementError(f"the core runs differ in {name}: {first[name]} against {second.get(name)}, "
                                   "so they did not draw the same mismatch sample")


def amplify_reads(period, time, outp, outn):
    begin = period.start + PH1_ON
    read = begin + AMPLIFY_READ
    return begin, read, value_at(time, outp, read) - value_at(time, outn, read)


def parameter_readings(periods, columns):
    """Zero-input outputs, DAC levels, start levels, settling fractions and the memory cycles."""
    time = columns["time"] * 1e9
    outp, outn = columns["v(outp)"], columns["v(outn)"]
    # The DAC level is read at the chip's reference node that the switch joins (after the package and
    # the decoupling), because the bottom plates are inner nets of the flat extraction; the switch
    # current has settled by the read.
    references = {1: ("v(vrefp)", "v(vrefn)"), 0: ("v(vcm)", "v(vcm)"), -1: ("v(vrefn)", "v(vrefp)")}

    zero = {"A": {"p": [None] * 3, "n": [None] * 3}, "B": {"p": [None] * 3, "n": [None] * 3}}
    dac = {"A": {"p": [None] * 3, "n": [None] * 3}, "B": {"p": [None] * 3, "n": [None] * 3}}
    starts = {"p": [], "n": []}
    eps = {}
    previous, outputs = {}, {}
    for period in periods:
        if period.tag[-1] not in ("amplify", "previous"):
            continue
        begin, read, residue = amplify_reads(period, time, outp, outn)
        kind = period.tag[0]
        if kind[0] == "memory":
            (previous if period.tag[-1] == "previous" else outputs)[kind[1]] = residue
            continue
        name, decision = kind[1].upper(), kind[2]
        for side, column in (("p", outp), ("n", outn)):
            zero[name][side][decision + 1] = value_at(time, column, read) - 0.9
            starts[side].append(value_at(time, column, begin) - 0.9)
        for side, reference in zip(("p", "n"), references[decision]):
            dac[name][side][decision + 1] = value_at(time, columns[reference], read) - 0.9
        if period.hold:
            residue_start = value_at(time, outp, begin) - value_at(time, outn, begin)
            settled = period.ph1_off() - EARLY - 0.5
            final = value_at(time, outp, settled) - value_at(time, outn, settled)
            eps[name] = (final - residue) / (final - residue_start)
    if any(None in levels for sets in (zero, dac) for sides in sets.values() for levels in sides.values()):
        raise MeasurementError("the cycle table misses a zero-input conversion")
    if set(eps) != {"A", "B"}:
        raise MeasurementError("the cycle table misses a settling cycle")
    return {"dac": dac, "zero_outputs": zero,
            "start": {side: float(np.mean(values)) for side, values in starts.items()},
            "eps": eps, "memory": memory_from(previous, outputs)}


def memory_from(previous, outputs):
    """Set B's zero-input output after each of set A's cycles, less its output after a zero residue
    with d = 0 (the mean of the first and last cycles)."""
    if sorted(outputs) != list(range(len(MEMORY_CYCLES))) or sorted(previous) != sorted(outputs):
        raise MeasurementError("the cycle table misses a memory cycle")
    references = [outputs[index] for index, (name, _, _) in enumerate(MEMORY_CYCLES) if name == "reference"]
    if len(references) != 2:
        raise MeasurementError("the memory cycles need a reference at each end")
    reference = float(np.mean(references))
    memory = {"reference_v": references, "after": {}}
    for index, (name, level, decision) in enumerate(MEMORY_CYCLES):
        if name == "reference":
            continue
        memory["after"][name] = {"input_v": level, "d": decision, "residue_v": previous[index],
                                 "output_v": outputs[index], "change_v": outputs[index] - reference}
    return memory


def agreement_readings(periods, columns):
    """First residues of the agreement conversions, and the reference levels and currents over them."""
    time = columns["time"] * 1e9
    outp, outn = columns["v(outp)"], columns["v(outn)"]
    points = []
    for period in periods:
        if period.tag[-1] == "amplify":
            _, _, residue = amplify_reads(period, time, outp, outn)
            points.append({"level_v": period.level, "d1": period.decision, "residue_v": residue})
    if not points:
        raise MeasurementError("the cycle table has no agreement cycles")
    window = (periods[0].start, periods[-1].start + periods[-1].length)

    currents = {}
    for name, column in (("vrefp", "i(vrefp_source)"), ("vrefn", "i(vrefn_source)"), ("vcm", "i(vcm_source)")):
        # a bench source's current into its positive pin; drawn current is its negative
        currents[f"{name}_ua"] = -1e6 * mean_over(time, columns[column], *window)
    levels = {f"{name}_v": mean_over(time, columns[f"v({name})"], *window) for name in ("vrefp", "vrefn", "vcm")}
    # converter reset from the operating point to the first release, quiet after 100 ns
    references = {**levels, **currents,
                  "vcm_reset_ua": 1e6 * mean_over(time, columns["i(vcm_source)"], 100.0, PH1_OFF)}
    return {"references": references, "agreement": {"points": points}}


CORE_COLUMNS = ["time", "v(outp)", "v(outn)", "v(vrefp)", "v(vrefn)", "v(vcm)", "v(vinp)", "v(vinn)",
                "i(vrefp_source)", "i(vrefn_source)", "i(vcm_source)"]


def run_core(label, schedule, directory, header, netlist, root):
    """One run of the core deck with the cycle table of its label, its files kept under that label."""
    directory = Path(directory)
    periods, stop = schedule()
    text = run_deck("model_core", directory, header, netlist, root,
                    extra={"model_core_drive.spice": core_drive(periods, stop)})
    for suffix in ("drive.spice", "tran.txt"):
        (directory / f"model_core_{suffix}").replace(directory / f"model_core_{label}_{suffix}")
    (directory / "model_core.log").replace(directory / f"model_core_{label}.log")
    columns = read_columns(directory / f"model_core_{label}_tran.txt", CORE_COLUMNS)
    return periods, read_values(text, caps_names() + core_offset_names()), columns


def measure_core(directory, header, netlist, root, ota):
    periods, values, columns = run_core("parameters", parameter_schedule, directory, header, netlist, root)
    caps = caps_from_values(values)
    offset = core_offset(values, ota)
    parameters = parameter_readings(periods, columns)

    # no parameter comes from the agreement run: only its residues and the reference readings
    periods, repeated, columns = run_core("agreement", agreement_schedule, directory, header, netlist, root)
    same_draw(values, repeated)
    check = {name: [values[name], repeated[name]] for name in ("caps_p_0", "core_offset_in_diff")}
    print(f"core runs drew one sample: caps_p_0 {check['caps_p_0'][0]} and {check['caps_p_0'][1]}, "
          f"core offset loop input {check['core_offset_in_diff'][0]} and {check['core_offset_in_diff'][1]} V",
          file=sys.stderr)
    return {"caps": caps, "offset_v": offset, **parameters, **agreement_readings(periods, columns),
            "draw_check": check}


# noise

def noise_estimate(spectra, caps, temperature):
    """Input-referred kT/C of the input and residue samples and OTA noise through the gain-of-2 loop."""
    kelvin = temperature + 273.15
    set_caps = {name: np.mean([caps[name][side]["Cs"] + caps[name][side]["Cf"] for side in ("p", "n")])
                for name in ("A", "B")}
    beta = np.mean([caps[name][side]["Cf"] / (caps[name][side]["Cs"] + caps[name][side]["Cf"] + caps[name][side]["Cp"])
                    for name in ("A", "B") for side in ("p", "n")])

    # the input sample on set A, then residue k sampled on B, A, B ... and referred back by 2^k
    variance = 2 * BOLTZMANN * kelvin / set_caps["A"]
    for cycle in range(1, 10):
        variance += 2 * BOLTZMANN * kelvin / set_caps["B" if cycle % 2 else "A"] / 4 ** cycle
    ktc = math.sqrt(variance)

    frequency = spectra["noise_frequency"]
    if not np.allclose(frequency, spectra["frequency"], rtol=1e-9):
        raise MeasurementError("the OTA's response and noise sweeps differ in frequency")
    gain = spectra["response"]
    closed = np.abs(gain / (1 - beta * gain)) ** 2
    output = math.sqrt(float(np.trapezoid(spectra["input_noise"] ** 2 * closed, frequency)))
    # each of the nine amplify halves' output noise is sampled once and referred back by 2^k
    ota = output * math.sqrt(sum(1 / 4 ** cycle for cycle in range(1, 10)))
    return {"ktc_v_rms": ktc, "ota_v_rms": ota, "total_v_rms": math.hypot(ktc, ota),
            "beta": float(beta), "ota_output_v_rms": output}


def measure(directory, header, netlist, root):
    directory, root = Path(directory), Path(root)
    ota, spectra = measure_ota(directory, header, netlist, root)
    switch = measure_switch(directory, header, netlist, root)
    thresholds = measure_thresholds(directory, header, netlist, root)
    core = measure_core(directory, header, netlist, root, ota)
    # The model takes the core OTA's offset, because the OTA bench's instance draws a sample of its own.
    ota = {**ota, "alone_offset_v": ota["offset_v"], "offset_v": core.pop("offset_v")}
    temperature = header_temperature(Path(header).read_text())
    return {"ota": ota, "switch": switch, "thresholds": thresholds, **core,
            "noise": noise_estimate(spectra, core["caps"], temperature)}


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m model.blocks OUTPUT.json", file=sys.stderr)
        return 2
    environment = os.environ
    try:
        result = measure(environment["SIGNOFF_DIR"], environment["SIGNOFF_HEADER"],
                         environment["SIGNOFF_NETLIST"], Path.cwd())
    except KeyError as missing:
        print(f"block runs need {missing.args[0]} set", file=sys.stderr)
        return 1
    except (MeasurementError, subprocess.TimeoutExpired) as problem:
        print(f"block runs failed: {problem}", file=sys.stderr)
        return 1
    Path(arguments[0]).write_text(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
