# ============================================================================
# test_resistor_layers.py    tests of the added EXTBlock and rhigh nSD
# ============================================================================

import pathlib
import subprocess
import sys

import klayout.db as db

REPO = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = REPO / "layout" / "resistor_layers.py"

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def write_cell(path, with_resistor=True):
    """One poly resistor of 0.5 um by 10 um with 1 um heads, or a bare poly line."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, -1000, 500, 11000))
    if with_resistor:
        cell.shapes(layout.layer(*POLYRES)).insert(db.Box(0, 0, 500, 10000))
    layout.write(str(path))


def run(path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments],
                          capture_output=True, text=True, check=False)


def boxes(path, pair):
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*pair))).merged()
    return [(box.left, box.bottom, box.right, box.top) for box in (shape.bbox() for shape in region.each())]


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
def test_rppd_gets_extblock_only(tmp_path):
    path = tmp_path / "rppd.gds"
    write_cell(path)
    assert run(path).returncode == 0
    assert boxes(path, EXTBLOCK) == [(-180, -1180, 680, 11180)]
    assert boxes(path, NSD) == []


def test_rhigh_gets_nsd_over_body_and_heads(tmp_path):
    path = tmp_path / "rhigh.gds"
    write_cell(path)
    assert run(path, "--rhigh").returncode == 0
    assert boxes(path, NSD) == [(-180, -1180, 680, 11180)]


def test_rhigh_without_resistor_fails(tmp_path):
    path = tmp_path / "bare.gds"
    write_cell(path, with_resistor=False)
    result = run(path, "--rhigh")
    assert result.returncode != 0
    assert "no resistor" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
