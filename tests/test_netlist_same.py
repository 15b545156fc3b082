# ============================================================================
# test_netlist_same.py    tests of the device-by-device netlist comparison
# ============================================================================

import pathlib
import shutil
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = REPO / "xschem" / "netlist_same.py"
CASES = REPO / "tests" / "cases" / "netlist_same"

sys.path.insert(0, str(SCRIPT.parent))
import netlist_same  # noqa: E402


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def differences(old, new):
    return netlist_same.compare(netlist_same.read_netlist(CASES / old),
                                netlist_same.read_netlist(CASES / new))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_base_reads_every_device():
    cells = netlist_same.read_netlist(CASES / "base.spice")
    pair = cells["pair"]
    assert pair["pins"] == ["AVDD", "VSS", "IN", "OUT", "VBN"]
    assert sorted(pair["devices"]) == ["CW1", "XC1", "XM1", "XM2", "XR1"]
    assert pair["devices"]["XM1"]["nodes"] == ["OUT", "IN", "TAIL", "VSS"]
    assert pair["devices"]["XM1"]["model"] == ["sg13_hv_nmos"]
    assert pair["devices"]["XM1"]["params"]["w"] == pytest.approx(20e-6)
    assert pair["devices"]["CW1"]["model"] == [pytest.approx(20e-15)]


def test_order_and_number_format_do_not_count():
    assert differences("base.spice", "reordered.spice") == []
    result = run_script(CASES / "base.spice", CASES / "reordered.spice")
    assert result.returncode == 0
    assert result.stdout.strip() == "reordered.spice: same, 5 devices"


def test_folders_are_compared_file_by_file(tmp_path):
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir()
    new.mkdir()
    shutil.copy(CASES / "base.spice", old / "pair.spice")
    shutil.copy(CASES / "reordered.spice", new / "pair.spice")
    assert run_script(old, new).returncode == 0
    shutil.copy(CASES / "swapped.spice", new / "pair.spice")
    assert run_script(old, new).returncode == 1


# ----------------------------------------------------------------------------
# Differences that must be told apart
# ----------------------------------------------------------------------------
def test_swapped_terminal_is_found():
    assert differences("base.spice", "swapped.spice") == [
        "pair: XM1 nodes OUT IN TAIL VSS became TAIL IN OUT VSS"]
    result = run_script(CASES / "base.spice", CASES / "swapped.spice")
    assert result.returncode == 1
    assert "XM1 nodes" in result.stdout


def test_moved_finger_and_pin_order_are_found():
    found = differences("base.spice", "finger.spice")
    assert found[0] == "pair: pins AVDD VSS IN OUT VBN became AVDD VSS OUT IN VBN"
    assert "pair: XM3 added" in found
    assert any(line.startswith("pair: XM1 params") for line in found)
    assert any(line.startswith("pair: XM2 params") for line in found)
    assert len(found) == 4


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["garbled.spice", "truncated.spice"])
def test_unreadable_netlist_fails(case):
    with pytest.raises(netlist_same.NetlistError):
        netlist_same.read_netlist(CASES / case)
    result = run_script(CASES / "base.spice", CASES / case)
    assert result.returncode == 2
    assert "netlist_same:" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_script(CASES / "base.spice", tmp_path / "none.spice")
    assert result.returncode == 2
    old = tmp_path / "old"
    old.mkdir()
    shutil.copy(CASES / "base.spice", old / "pair.spice")
    (tmp_path / "new").mkdir()
    assert run_script(old, tmp_path / "new").returncode == 2
    assert run_script(tmp_path / "new", tmp_path / "new").returncode == 2
