import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import device_area  # noqa: E402

CASE = ROOT / "tests" / "cases" / "device_area.spice"


def test_areas_through_the_hierarchy():
    # leaf: 3 x 2 x 0.15 gate, 0.35 x 10 resistor, 2 x 20 MIM; top: three leaves and one 100 um2 MIM
    cells = device_area.read([CASE])
    leaf = device_area.area(cells, "leaf")
    assert leaf["gate"] == pytest.approx(0.9)
    assert leaf["resistor"] == pytest.approx(3.5)
    assert leaf["mim"] == pytest.approx(40.0)
    assert leaf["transistors"] == 3

    top = device_area.area(cells, "top")
    assert top["gate"] == pytest.approx(2.7)
    assert top["resistor"] == pytest.approx(10.5)
    assert top["mim"] == pytest.approx(220.0)
    assert top["transistors"] == 9
    assert top["standard_cells"] == ["sky130_fd_sc_hd__buf_2"]


def test_unknown_subcircuit_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("xleaf2 b a avss leaf", "xleaf2 b a avss leaf_missing"))
    with pytest.raises(device_area.NetlistError, match="leaf_missing"):
        device_area.area(device_area.read([broken]), "top")


def test_garbled_size_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("W=0.35 L=10", "W=wide L=10"))
    with pytest.raises(device_area.NetlistError, match="not a number"):
        device_area.area(device_area.read([broken]), "leaf")


def test_command_fails_on_a_missing_cell():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "device_area.py"), str(CASE),
                           "--cells", "nothing"], capture_output=True, text=True)
    assert done.returncode != 0 and "no subcircuit nothing" in done.stderr
