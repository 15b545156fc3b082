# ============================================================================
# test_xnetlist.py    tests of the leaf netlister around xschem
# ============================================================================

import os
import pathlib
import shutil
import subprocess

import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = REPO / "xschem" / "xnetlist.sh"
PINS = ["AVDD", "VSS", "CAP", "CNODE", "ONH", "ONHB"]


@pytest.fixture
def cell(tmp_path):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT must point at the process kits")
    for suffix in (".sch", ".sym"):
        shutil.copy(REPO / "xschem" / f"holdsw{suffix}", tmp_path / f"holdsw{suffix}")
    return tmp_path


def netlist(folder):
    out = folder / "holdsw.spice"
    result = subprocess.run(["bash", str(SCRIPT), str(folder / "holdsw.sch"), str(out)],
                            capture_output=True, text=True, check=False)
    return result, out


def subckt_pins(path):
    for line in path.read_text(encoding="utf-8").splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "holdsw"]:
            return fields[2:]
    raise AssertionError(f"no .subckt holdsw in {path}")


def test_pin_order_follows_the_symbol(cell):
    result, out = netlist(cell)
    assert result.returncode == 0, result.stderr
    assert subckt_pins(out) == PINS
    assert "XMN CAP ONH CNODE VSS sg13_hv_nmos" in out.read_text(encoding="utf-8")


def test_reordered_symbol_reorders_the_pins(cell):
    symbol = cell / "holdsw.sym"
    lines = symbol.read_text(encoding="utf-8").splitlines(keepends=True)
    pins = [line for line in lines if line.startswith("B 5 ")]
    first = lines.index(pins[0])
    rest = [line for line in lines if line not in pins]
    rest[first:first] = pins[::-1]
    symbol.write_text("".join(rest), encoding="utf-8")
    result, out = netlist(cell)
    assert result.returncode == 0, result.stderr
    assert subckt_pins(out) == PINS[::-1]


def test_missing_symbol_fails(cell):
    (cell / "holdsw.sym").unlink()
    result, out = netlist(cell)
    assert result.returncode != 0
    assert "no symbol" in result.stderr
    assert not out.exists()


def test_symbol_without_a_drawn_pin_fails(cell):
    symbol = cell / "holdsw.sym"
    text = symbol.read_text(encoding="utf-8")
    symbol.write_text(text.replace("{name=ONHB dir=in}", "{name=ONHX dir=in}"), encoding="utf-8")
    result, out = netlist(cell)
    assert result.returncode != 0
    assert not out.exists()
