"""The straps of a parent beyond its leaves: known answers on a small parent of two leaves, and
inputs that must stop it."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import strap_caps  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def leaves():
    return [(text("straps_leaf_one.sch.spice"), text("straps_leaf_one.spice")),
            (text("straps_leaf_two.sch.spice"), text("straps_leaf_two.spice"))]


def run(core=None, parent=None, given=None):
    return strap_caps.straps(parent or text("straps_parent.spice"), core or text("straps_core.spice"),
                             given or leaves())


def test_known_straps():
    name, own, added, inside = run()
    assert name == "top"
    assert own == ["vdd", "vss", "in", "out", "mid"]
    values = {tuple(sorted(pair)): value for pair, value in added.items()}
    assert set(values) == {("mid", "vss"), ("in", "mid"), ("out", "vss"), ("in", "vss")}
    # mid carries leaf one's outp (1 fF) and leaf two's inp (1.5 fF) besides its strap
    assert values[("mid", "vss")] == pytest.approx(0.5)
    assert values[("in", "mid")] == pytest.approx(0.25)
    assert values[("out", "vss")] == pytest.approx(0.8)
    # the strap that shields in from vss comes out negative, and stays so
    assert values[("in", "vss")] == pytest.approx(-0.1)
    assert inside["mid"] == pytest.approx(0.1) and inside["in"] == pytest.approx(0.0)


def test_rendered_subcircuit():
    rendered = strap_caps.render(*run(), ["core.spice"])
    lines = rendered.splitlines()
    assert lines[0].startswith("* top's straps beyond its leaves, written by scripts/strap_caps.py")
    assert ".subckt top_straps vdd vss in out mid" in lines
    assert lines[-1] == ".ends top_straps"
    capacitors = [line.split() for line in lines if line.startswith("cstrap")]
    assert len(capacitors) == 4
    assert ["vss", "mid", "0.5f"] in [words[1:] for words in capacitors]
    assert "most on mid (0.1 fF)" in lines[2]


@pytest.mark.parametrize("change, says", [
    (lambda core: core.replace("C4 out vss 0.8f", "C4 out vss 0.8q"), "not a number"),
    (lambda core: core.replace("C4 out vss 0.8f", "C4 out vss"), "can't read"),
    (lambda core: "\n".join(line for line in core.splitlines() if not line.startswith("C")),
     "no capacitances"),
    (lambda core: core.replace("vdd", "vdd_x"), "no net vdd"),
])
def test_bad_core_stops_it(change, says):
    with pytest.raises(strap_caps.Unreadable, match=says):
        run(core=change(text("straps_core.spice")))


def test_core_equal_to_its_leaves_stops_it():
    core = "\n".join([".subckt top vdd vss in out", "X2 vdd vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
                      "C0 in vss 2f", "C1 mid vss 2.5f", "C2 mid out 0.2f", "C3 out vss 0", ".ends"])
    with pytest.raises(strap_caps.Unreadable, match="adds no capacitance"):
        run(core=core)


def test_leaf_port_missing_from_its_extraction_stops_it():
    one = text("straps_leaf_one.spice").replace("outp", "out_renamed")
    with pytest.raises(strap_caps.Unreadable, match="leaf_one's extraction has no net outp"):
        run(given=[(text("straps_leaf_one.sch.spice"), one), leaves()[1]])


def test_leaf_without_extraction_stops_it():
    with pytest.raises(strap_caps.Unreadable, match="no extraction given for leaf_two"):
        run(given=leaves()[:1])


def test_port_count_mismatch_stops_it():
    schematic = text("straps_leaf_two.sch.spice").replace("*+ inp outp", "*+ inp")
    with pytest.raises(strap_caps.Unreadable, match="leaf_two has 3 ports and its instance 4 nets"):
        run(given=[leaves()[0], (schematic, text("straps_leaf_two.spice"))])


def test_leaf_not_placed_stops_it():
    schematic = text("straps_leaf_two.sch.spice").replace("leaf_two", "leaf_three")
    with pytest.raises(strap_caps.Unreadable, match="places no leaf_three"):
        run(given=[leaves()[0], (schematic, text("straps_leaf_two.spice"))])


def test_command_fails_on_missing_file(tmp_path):
    target = tmp_path / "straps.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "strap_caps.py"),
                             str(CASES / "straps_parent.spice"), str(tmp_path / "missing.spice"),
                             str(target), str(CASES / "straps_leaf_one.sch.spice"),
                             str(CASES / "straps_leaf_one.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing.spice" in result.stderr
    assert not target.exists()


def test_command_writes_the_subcircuit(tmp_path):
    target = tmp_path / "straps.spice"
    arguments = [str(CASES / name) for name in ("straps_leaf_one.sch.spice", "straps_leaf_one.spice",
                                                "straps_leaf_two.sch.spice", "straps_leaf_two.spice")]
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "strap_caps.py"),
                             str(CASES / "straps_parent.spice"), str(CASES / "straps_core.spice"),
                             str(target)] + arguments, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "top: 4 strap capacitances" in result.stdout
    assert ".subckt top_straps" in target.read_text()
