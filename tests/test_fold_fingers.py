"""The finger-joining step of the core's own extraction: known answers on a small flat netlist,
and lines it can't read, which must stop it."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import fold_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def folded():
    out, fingers, devices = fold_fingers.fold(CASE.read_text().splitlines(True), "cell")
    return out, fingers, devices


def device(out, name):
    line = next(line for line in out if line.startswith(name + " "))
    words = line.split()
    values = dict(word.split("=") for word in words[6:])
    return words[1:6], {key: float(value) for key, value in values.items()}


def test_counts():
    _, fingers, devices = folded()
    assert (fingers, devices) == (6, 3)


def test_three_fingers_one_reversed():
    out, _, _ = folded()
    nets, values = device(out, "X0")
    assert nets == ["out", "in", "mid", "avdd", "sky130_fd_pr__pfet_01v8_lvt"]
    assert values["m"] == 3 and values["mult"] == 3
    assert values["w"] == pytest.approx(4) and values["l"] == pytest.approx(0.35)
    # X1 runs mid to out, so its source area belongs to the device's drain (out); each figure is
    # the mean finger's, which m multiplies back to the sum
    assert values["ad"] == pytest.approx((0.58 + 0.58 + 1.16) / 3)
    assert values["as"] == pytest.approx((1.16 + 0.58 + 0.58) / 3)
    assert values["pd"] == pytest.approx((4.29 + 4.29 + 8.58) / 3)
    assert values["ps"] == pytest.approx((8.58 + 4.29 + 4.29) / 3)


def test_other_gate_stays_apart():
    out, _, _ = folded()
    nets, values = device(out, "X4")
    assert nets[1] == "bias" and values["m"] == 2 and values["w"] == pytest.approx(4)
    _, single = device(out, "X3")
    assert single["m"] == 1 and single["mult"] == 1 and single["w"] == pytest.approx(1)


def test_rest_unchanged():
    out, _, _ = folded()
    assert out[0].startswith("*")
    assert any(line.startswith(".subckt cell avdd avss in out bias") for line in out)
    for kept in ("X6 out avss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76", "C0 out in 1.5e-15",
                 "C1 mid avss 2.25e-15", ".ends"):
        assert kept in out


@pytest.mark.parametrize("bad, says", [
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 nf=2\n", "already folded"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 w=1 l=1\n", "no ps"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=x w=1 l=1\n", "not a number"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 sa=0\n",
     "X9: unknown parameter sa"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 nrd=0.29\n",
     "X9: unknown parameter nrd"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 m=2\n",
     "m=2, a device that is already folded or multiplied"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 mult=3\n",
     "mult=3, a device that is already folded or multiplied"),
    ("X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 w=2\n", "given twice"),
    ("L1 a b 1n\n", "can't read"),
])
def test_unreadable_lines_stop_it(bad, says):
    lines = CASE.read_text().splitlines(True)
    lines.insert(-1, bad)
    with pytest.raises(fold_fingers.Unreadable, match=says):
        fold_fingers.fold(lines, "cell")


def test_no_subckt_stops_it():
    with pytest.raises(fold_fingers.Unreadable, match="no .subckt"):
        fold_fingers.fold(["C0 a b 1e-15\n"], "cell")


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "fold_fingers.py"), "cell",
                             str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_names_device_and_parameter(tmp_path):
    lines = CASE.read_text().splitlines(True)
    lines.insert(-1, "X9 a b c d sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 "
                     "sd=0.3\n")
    source = tmp_path / "in.spice"
    source.write_text("".join(lines))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "fold_fingers.py"), "cell",
                             str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "X9: unknown parameter sd" in result.stderr
    assert not (tmp_path / "out.spice").exists()
