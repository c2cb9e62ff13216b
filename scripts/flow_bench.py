#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STA = WORK / "sta"
REPORTS = WORK / "reports" / "sky130hd" / "laiqor_sequencer" / "base"
RESULTS = WORK / "results" / "sky130hd" / "laiqor_sequencer" / "base"
ROUTE_DRC = REPORTS / "5_route_drc.rpt"
ROUTED_NETLIST = RESULTS / "6_final.v"
FINAL_REPORT = REPORTS / "6_finish.rpt"
CORNERS = ("slow", "fast")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise ReportError(f"{path.name} is missing")
    return path.read_text()


def worst_slack(text, name, corner):
    # every path of report_checks names its corner and ends in a slack line, MET or VIOLATED
    corners = re.findall(r"^Corner: (\S+)\s*$", text, flags=re.MULTILINE)
    if any(found != corner for found in corners):
        raise ReportError(f"{name} holds paths of corners {sorted(set(corners))}")
    slacks = []
    for line in text.splitlines():
        if "slack" not in line:
            continue
        found = re.fullmatch(r"\s*" + NUMBER + r"\s+slack \((MET|VIOLATED)\)\s*", line)
        if not found:
            raise ReportError(f"{name}: unread slack line '{line.strip()}'")
        slacks.append(float(found.group(1)))
    if not slacks or len(slacks) != len(corners):
        raise ReportError(f"{name} holds {len(slacks)} slacks for {len(corners)} paths")
    return min(slacks)


def worst_over_corners(slacks):
    if set(slacks) != set(CORNERS):
        raise ReportError(f"corners {sorted(slacks)} in place of {list(CORNERS)}")
    return min(slacks.values())


def route_drc_count(text):
    # detailed routing writes one block per marker, each opening with its type
    if text.strip() and "violation type" not in text:
        raise ReportError("the routing DRC report is not in the expected form")
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


def antenna_count(text):
    found = re.findall(r"Found (\d+) net violations", text)
    if len(found) != 1:
        raise ReportError(f"antenna net count read {len(found)} times")
    return int(found[0])


def design_area(text):
    found = re.findall(r"^Design area " + NUMBER + r" um\^2", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"design area read {len(found)} times")
    return float(found[0])


def clock_gate_count(text):
    # instances of the kit's integrated clock gate in the one flat module of the routed netlist
    modules = re.findall(r"^module\s+(\S+)\s*\(", text, flags=re.MULTILINE)
    ends = re.findall(r"^endmodule\b", text, flags=re.MULTILINE)
    if modules != ["laiqor_sequencer"] or len(ends) != 1:
        raise ReportError(f"routed netlist holds modules {modules} and {len(ends)} module ends")
    named = text.count("sky130_fd_sc_hd__dlclkp")
    gates = re.findall(r"^\s*sky130_fd_sc_hd__dlclkp_\d+\s+\S+\s*\(", text, flags=re.MULTILINE)
    if len(gates) != named:
        raise ReportError(f"clock gate named {named} times in the routed netlist, "
                          f"{len(gates)} of them instances")
    return len(gates)


def power_by_corner(text):
    """Total power of each corner, in watts, from a report_power section (final report or STA)."""
    sections = re.findall(r"^\S.* report_power\s*\n-+\s*\n(.*?)(?=^=+\s*$|\Z)", text,
                          flags=re.MULTILINE | re.DOTALL)
    if len(sections) != 1:
        raise ReportError(f"report_power section found {len(sections)} times")
    parts = re.split(r"^Corner: (\S+)\s*$", sections[0], flags=re.MULTILINE)
    if parts[0].strip():
        raise ReportError("report_power holds lines before its first corner")

    power = {}
    for corner, table in zip(parts[1::2], parts[2::2]):
        totals = re.findall(r"^Total\s+" + r"\s+".join([NUMBER] * 4) + r"\s+[\d.]+%\s*$", table,
                            flags=re.MULTILINE)
        if len(totals) != 1 or corner in power:
            raise ReportError(f"report_power at {corner}: total read {len(totals)} times")
        power[corner] = float(totals[0][3])
    if set(power) != set(CORNERS):
        raise ReportError(f"report_power corners {sorted(power)} in place of {list(CORNERS)}")
    return power


def figures():
    setup = {}
    hold = {}
    for corner in CORNERS:
        name = f"setup_{corner}.rpt"
        setup[corner] = worst_slack(read_report(STA / name), name, corner)
        name = f"hold_{corner}.rpt"
        hold[corner] = worst_slack(read_report(STA / name), name, corner)

    log = read_report(STA / "report.log")
    violations = route_drc_count(read_report(ROUTE_DRC)) + antenna_count(log)
    power = power_by_corner(read_report(FINAL_REPORT))
    converting = power_by_corner(read_report(STA / "power.rpt"))
    return {
        "setup_slack_ns": worst_over_corners(setup),
        "hold_slack_ns": worst_over_corners(hold),
        "route_violations": violations,
        "area_um2": design_area(log),
        "power_slow_uw": power["slow"] * 1e6,
        "power_fast_uw": power["fast"] * 1e6,
        "converting_power_slow_uw": converting["slow"] * 1e6,
        "converting_power_fast_uw": converting["fast"] * 1e6,
        "clock_gates": clock_gate_count(read_report(ROUTED_NETLIST)),
    }


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["sh", "flow/run.sh"], cwd=ROOT, capture_output=True, text=True)
    (WORK / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        print(f"flow bench: the flow exited with {run.returncode}", file=sys.stderr)
        sys.exit(1)

    try:
        results = figures()
    except ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
