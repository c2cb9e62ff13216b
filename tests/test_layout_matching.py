"""The matching check on the built layout: the drawn leaves must pass, and copies of their scripts
with one deliberate defect each must fail with the defect's own figure."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_matching.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import layout_matching  # noqa: E402


def run(*paths, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True,
                          text=True, timeout=300, env=env)


def magic(folder, script, env=None):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env=env)


def build_patched(folder, cell, patch):
    """The cell's GDS from a patched copy of its script, extracted as `make extracted` does."""
    (folder / "layout").mkdir()
    (folder / "build" / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / f"{cell}.tcl", folder / "layout")
    applied = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = magic(folder, f"layout/{cell}.tcl")
    assert built.returncode == 0 and (folder / "build" / "layout" / f"{cell}.gds").is_file(), built.stderr[-400:]
    extracted = magic(folder, ROOT / "scripts" / "extract_flat.tcl", env=dict(os.environ, CELL=cell))
    ext = folder / "build" / "extracted" / cell / f"{cell}_flat.ext"
    assert extracted.returncode == 0 and ext.is_file(), extracted.stderr[-400:]
    return ext


# built design

def test_built_leaves_pass():
    result = run()
    assert result.returncode == 0, result.stdout + result.stderr
    for group in ("A p", "A n", "B p", "B n"):
        assert f"pass  set {group}: Cs-Cf centroid distance 0.000 um" in result.stdout
    assert "pass  dummy ring: 28 of 28 places" in result.stdout
    assert "pass  mirror: 16 of 16 set A units" in result.stdout
    assert "pass  input pair: inp-inn centroid distance 0.000 um" in result.stdout
    assert "pass  input pair dummies: 2 west and 2 east" in result.stdout
    assert result.stdout.strip().endswith("layout matching: 9 checks, 0 failed")


# one defect a copy

PATCHED = [
    ("layout_array_column.patch", "laiqor_mdac_array",
     ["FAIL  set A p: Cs-Cf centroid distance 4.750 um",
      "FAIL  set B p: Cs-Cf centroid distance 4.750 um",
      "pass  set A n: Cs-Cf centroid distance 0.000 um", "pass  mirror: 16 of 16",
      "7 checks, 2 failed"]),
    ("layout_ota_pair.patch", "laiqor_ota",
     ["FAIL  input pair: inp-inn centroid distance 8.000 um", "4 inp and 4 inn fingers",
      "pass  input pair dummies", "2 checks, 1 failed"]),
    ("layout_array_dummy.patch", "laiqor_mdac_array",
     ["FAIL  array: 59 MIM units, 32 active (expected 32), 27 dummies",
      "FAIL  dummy ring: 27 of 28 places", "no dummy on avss at (7.270, 49.000) um",
      "pass  mirror: 16 of 16", "7 checks, 2 failed"]),
    ("layout_array_mirror.patch", "laiqor_mdac_array",
     ["FAIL  mirror: 8 of 16 set A units",
      "set A p Cs at (18.270, 39.500) um has no set B p Cs at (96.730, 39.500) um",
      "pass  set B p: Cs-Cf centroid distance 0.000 um", "7 checks, 1 failed"]),
]


@pytest.mark.parametrize("patch, cell, expected", PATCHED, ids=[case[0] for case in PATCHED])
def test_patched_copy_fails(tmp_path, patch, cell, expected):
    header = (CASES / patch).read_text().splitlines()[0]
    assert header.startswith("Deliberate test defect:")
    result = run(build_patched(tmp_path, cell, patch))
    assert result.returncode == 1, result.stdout + result.stderr
    for text in expected:
        assert text in result.stdout, result.stdout


# inputs that must stop the check

def test_missing_records(tmp_path):
    result = run(tmp_path / "laiqor_ota_flat.ext")
    assert result.returncode == 2
    assert "no such file" in result.stdout


def test_unknown_cell(tmp_path):
    ext = tmp_path / "laiqor_bias_flat.ext"
    ext.write_text("")
    result = run(ext)
    assert result.returncode == 2
    assert "no matching rules for a cell named laiqor_bias" in result.stdout


def test_empty_records(tmp_path):
    ext = tmp_path / "laiqor_ota_flat.ext"
    ext.write_text("")
    result = run(ext)
    assert result.returncode == 2
    assert "no scale line" in result.stdout


# the device records

def test_device_records_read():
    devices = layout_matching.parse_ext((CASES / "layout_devices.ext").read_text())
    assert len(devices) == 3
    unit, switch, dummy = devices
    assert unit.centre() == pytest.approx((18.39 + 3.88, -35.62 + 3.88))
    assert unit.terminals == ["a_top_p", "a_bs_p"] and unit.substrate == "None"
    assert (switch.x, switch.y) == pytest.approx((89.325, 11.6))
    assert switch.values == pytest.approx({"l": 0.15, "w": 4.0})
    assert switch.terminals == ["b_topsum", "sump", "a_17895_2320#"]
    assert set(dummy.terminals) == {"w_n2800_9100#"} and len(dummy.terminals) == 3


@pytest.mark.parametrize("case, message", [
    ("layout_garbled.ext", "unreadable terminal"),
    ("layout_hierarchical.ext", "'use' record"),
    ("layout_scale.ext", "unexpected 'scale 1000 1 1000000'"),
])
def test_unreadable_records(case, message):
    with pytest.raises(layout_matching.Unreadable, match=message):
        layout_matching.parse_ext((CASES / case).read_text())


def test_no_device_records():
    with pytest.raises(layout_matching.Unreadable, match="no device records"):
        layout_matching.parse_ext("scale 1000 1 500000\n")


# classification from the nets

def unit(top, bottom):
    return layout_matching.Device("csubckt", layout_matching.MIM, 0, 0, {"w": 7.76, "l": 7.76},
                                  "None", [top, bottom])


def switch(gate, a, b):
    return layout_matching.Device("msubckt", "sky130_fd_pr__nfet_01v8", 0, 0, {"w": 4, "l": 0.15},
                                  "avss", [gate, a, b])


def classify(capacitor, *switches):
    return layout_matching.classify_unit(capacitor, layout_matching.switch_links(switches))


def test_classify_roles_and_sides():
    label, _ = classify(unit("t", "b"), switch("b_topsum", "sumn", "t"), switch("b_cfout", "b", "outn"))
    assert label == ("active", "B", "n", "Cf")
    label, _ = classify(unit("t", "b"), switch("a_topsum", "t", "sump"), switch("a_csout", "outp", "b"))
    assert label == ("active", "A", "p", "Cs")
    assert classify(unit("avss", "avss")) == (("dummy", None, None, None), None)


def test_classify_refuses_what_it_cannot_name():
    # a dummy with one plate off avss, a unit on both output switches, a unit whose sides disagree
    label, reason = classify(unit("avss", "x"))
    assert label is None and "0 summing-node switches" in reason
    label, reason = classify(unit("t", "b"), switch("a_topsum", "t", "sump"),
                             switch("a_csout", "b", "outp"), switch("a_cfout", "b", "outp"))
    assert label is None and "2 output switches" in reason
    label, reason = classify(unit("t", "b"), switch("a_topsum", "t", "sump"),
                             switch("a_csout", "b", "outn"))
    assert label is None and "switched to outn" in reason


def test_centre_needs_a_square_unit():
    capacitor = layout_matching.Device("csubckt", layout_matching.MIM, 1.0, 2.0,
                                       {"w": 4.0, "l": 8.0}, "None", ["a", "b"])
    with pytest.raises(layout_matching.Unreadable, match="not square"):
        capacitor.centre()
