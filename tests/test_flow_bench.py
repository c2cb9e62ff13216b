import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_setup_slack_is_the_least_path():
    assert flow_bench.worst_slack(case("flow_setup_slow.rpt"), "setup", "slow") == pytest.approx(80.380)


def test_violated_hold_slack_is_read_negative():
    assert flow_bench.worst_slack(case("flow_hold_fast.rpt"), "hold", "fast") == pytest.approx(-0.038)


def test_report_of_the_wrong_corner_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(case("flow_hold_fast.rpt"), "hold", "slow")


def test_worst_of_corners_in_both_orders():
    assert flow_bench.worst_over_corners({"slow": 80.38, "fast": 82.03}) == pytest.approx(80.38)
    assert flow_bench.worst_over_corners({"slow": 0.558, "fast": 0.103}) == pytest.approx(0.103)


def test_missing_corner_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_over_corners({"slow": 80.38})


def test_violations_and_area_are_read():
    assert flow_bench.route_drc_count(case("flow_route_drc.rpt")) == 2
    assert flow_bench.route_drc_count("") == 0
    assert flow_bench.antenna_count(case("flow_report.log")) == 3
    assert flow_bench.design_area(case("flow_report.log")) == pytest.approx(4551)


def test_garbled_reports_fail():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack(case("flow_hold_garbled.rpt"), "hold", "fast")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst_slack("No paths found.\n", "setup", "slow")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.route_drc_count("Segmentation fault\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.antenna_count("[INFO ORD-0030] Using 2 thread(s).\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.design_area("Design area nan um^2\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.read_report(tmp_path / "setup_slow.rpt")


def test_power_of_each_corner_is_its_total():
    power = flow_bench.power_by_corner(case("flow_finish.rpt"))
    assert power["slow"] == pytest.approx(3.39e-4)
    assert power["fast"] == pytest.approx(6.37e-4)


def test_report_without_a_power_section_fails():
    text = case("flow_finish.rpt").replace("finish report_power", "finish report_energy")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.power_by_corner(text)


def test_power_of_a_missing_or_garbled_corner_fails():
    text = case("flow_finish.rpt")
    fast_only = text[:text.index("Corner: slow\nGroup")] + text[text.index("Corner: fast"):]
    with pytest.raises(flow_bench.ReportError):
        flow_bench.power_by_corner(fast_only)
    garbled = text.replace("Total                  3.81e-04", "Total                  -nan")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.power_by_corner(garbled)


def test_clock_gates_are_counted_in_the_routed_netlist():
    assert flow_bench.clock_gate_count(case("flow_final.v")) == 2


def test_netlist_without_clock_gates_counts_none():
    ungated = re.sub(r"^ sky130_fd_sc_hd__dlclkp_\d+ .*?;\n", "", case("flow_final.v"),
                     flags=re.MULTILINE | re.DOTALL)
    assert "dlclkp" not in ungated
    assert flow_bench.clock_gate_count(ungated) == 0


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.read_report(tmp_path / "6_final.v")


def test_garbled_netlist_fails():
    text = case("flow_final.v")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.clock_gate_count(text[:text.index("endmodule")])
    with pytest.raises(flow_bench.ReportError):
        flow_bench.clock_gate_count("")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.clock_gate_count(text.replace("dlclkp_2 ", "dlclkp_2\\", 1))
    with pytest.raises(flow_bench.ReportError):
        flow_bench.clock_gate_count(text + "module laiqor_clock_gate (clk);\nendmodule\n")


def test_converting_power_is_read_by_corner_name():
    text = case("flow_power.rpt")
    power = flow_bench.power_by_corner(text)
    assert power["slow"] == pytest.approx(7.20e-5)
    assert power["fast"] == pytest.approx(1.89e-4)
    head, tables = text.split("Corner: slow\n")
    slow, fast = tables.split("Corner: fast\n")
    swapped = flow_bench.power_by_corner(head + "Corner: fast\n" + fast + "Corner: slow\n" + slow)
    assert swapped == power
