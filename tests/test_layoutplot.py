import os
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A 20 x 10 um cell: metal 1 on the left half, poly on the right half.
TINY_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 10))
top.shapes(layout.layer(66, 20)).insert(db.DBox(10, 0, 20, 10))
layout.write(sys.argv[1])
"""

EMPTY_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.create_cell("empty")
layout.write(sys.argv[1])
"""

# Colours seen in a window of the image, as 0xRRGGBB.
COLOURS = """
import sys
import klayout.lay as lay
image = lay.PixelBuffer.read_png(sys.argv[1])
x0, y0, x1, y1 = (int(value) for value in sys.argv[2:6])
print(" ".join(sorted({f"{image.pixel(x, y) & 0xFFFFFF:06x}" for x in range(x0, x1) for y in range(y0, y1)})))
"""


@pytest.fixture(scope="module")
def python_exe():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set, so the layout plot cannot run"
    return python


def run(python, *args):
    return subprocess.run([python, *args], cwd=ROOT, capture_output=True, text=True, timeout=120)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def make_gds(python, script, path):
    result = run(python, "-c", script, str(path))
    assert result.returncode == 0, result.stderr
    return path


def test_tiny_cell_renders_to_its_size(python_exe, tmp_path):
    gds = make_gds(python_exe, TINY_GDS, tmp_path / "tiny.gds")
    png = tmp_path / "tiny.png"
    result = run(python_exe, "-m", "batwire.layoutplot", str(gds), str(png))
    assert result.returncode == 0, result.stderr
    assert "tiny: 20.00 x 10.00 um" in result.stdout

    # 20 um plus margins of 1.6, 1.6 and 3.2 um across, 10 um plus 1.6 and 1.6 um up
    width, height = png_size(png)
    assert width == 1000
    assert height == round(1000 * 13.2 / 24.8)
    assert png.stat().st_size < 300_000


def test_layers_land_on_their_own_side(python_exe, tmp_path):
    gds = make_gds(python_exe, TINY_GDS, tmp_path / "tiny.gds")
    png = tmp_path / "tiny.png"
    assert run(python_exe, "-m", "batwire.layoutplot", str(gds), str(png)).returncode == 0

    # 1000 px over 24.8 um, so the cell spans x = 64 to 871 and y = 64 to 468 from the top
    left = run(python_exe, "-c", COLOURS, str(png), "150", "150", "350", "350").stdout.split()
    right = run(python_exe, "-c", COLOURS, str(png), "550", "150", "750", "350").stdout.split()
    met1, poly = "3366ff", "e03030"
    assert met1 in left and poly not in left
    assert poly in right and met1 not in right


def test_missing_gds_fails(python_exe, tmp_path):
    png = tmp_path / "missing.png"
    result = run(python_exe, "-m", "batwire.layoutplot", str(tmp_path / "missing.gds"), str(png))
    assert result.returncode != 0
    assert "no such GDS" in result.stderr
    assert not png.exists()


def test_garbled_gds_fails(python_exe, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    png = tmp_path / "garbled.png"
    result = run(python_exe, "-m", "batwire.layoutplot", str(gds), str(png))
    assert result.returncode != 0
    assert not png.exists()


def test_empty_cell_fails(python_exe, tmp_path):
    gds = make_gds(python_exe, EMPTY_GDS, tmp_path / "empty.gds")
    png = tmp_path / "empty.png"
    result = run(python_exe, "-m", "batwire.layoutplot", str(gds), str(png))
    assert result.returncode != 0
    assert "is empty" in result.stderr
    assert not png.exists()
