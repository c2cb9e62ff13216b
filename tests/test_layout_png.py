import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_png.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def eda_python():
    return PYTHON_EXE if shutil.which(PYTHON_EXE) else sys.executable


def render(gds, png):
    return subprocess.run([eda_python(), str(SCRIPT), str(gds), str(png)], capture_output=True, text=True, timeout=120)


def has_klayout():
    check = subprocess.run([eda_python(), "-c", "import klayout.db, klayout.lay"], capture_output=True)
    return check.returncode == 0


def write_gds(path, with_box=True):
    code = (
        "import sys, klayout.db as db\n"
        "layout = db.Layout()\n"
        "if sys.argv[2] == 'box':\n"
        "    top = layout.create_cell('tiny')\n"
        "    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 5))\n"
        "layout.write(sys.argv[1])\n"
    )
    subprocess.run([eda_python(), "-c", code, str(path), "box" if with_box else "none"], check=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_missing_gds_fails_with_message(tmp_path):
    result = render(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "absent.png").exists()


def test_unreadable_and_cellless_gds_fail(tmp_path):
    if not has_klayout():
        pytest.skip(f"{eda_python()} cannot import klayout, so the GDS reader is not reached")
    garbage = tmp_path / "garbage.gds"
    garbage.write_text("not a stream file\n")
    result = render(garbage, tmp_path / "garbage.png")
    assert result.returncode != 0 and "cannot read" in result.stderr

    empty = tmp_path / "empty.gds"
    write_gds(empty, with_box=False)
    result = render(empty, tmp_path / "empty.png")
    assert result.returncode != 0 and "no top cell" in result.stderr


def test_tiny_gds_gives_png_of_expected_size(tmp_path):
    if not has_klayout():
        pytest.skip(f"{eda_python()} cannot import klayout, so no layout can be rendered")
    gds = tmp_path / "tiny.gds"
    png = tmp_path / "tiny.png"
    write_gds(gds)

    result = render(gds, png)
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    assert width == 800
    assert 400 < height < 800
    assert png.stat().st_size < 150_000
