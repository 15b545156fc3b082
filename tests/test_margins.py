# ============================================================================
# test_margins.py    tests of the saturation margin reading
# ============================================================================
import pytest

from measure import margins

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "margins"


def found():
    return margins.devices((CASES / "extracted.spice").read_text(), "core")


def test_devices_by_model_and_terminal():
    assert found() == [("X0", "sg13_hv_nmos", "mid", "IN", "VSS"),
                       ("X1", "sg13_hv_pmos", "mid", "mid", "VDD")]


def test_probe_names_follow_the_netlist():
    lines = margins.probe_lines(found(), "xdut")
    assert lines[0] == ("let m_0 = abs(@n.xdut.x0.nsg13_hv_nmos[vds])"
                        " - abs(@n.xdut.x0.nsg13_hv_nmos[vdss])")
    assert "@n.xdut.x1.nsg13_hv_pmos[vds]" in lines[1]


def test_least_in_both_orders():
    devices = found()
    assert margins.least([0.30, 0.05], devices) == (0.05, "pmos d=mid g=mid s=VDD")
    assert margins.least([0.05, 0.30], devices) == (0.05, "nmos d=mid g=IN s=VSS")
    assert margins.least([-0.02, 0.30], devices)[0] == -0.02


def test_missing_cell_or_devices_fail():
    text = (CASES / "extracted.spice").read_text()
    with pytest.raises(margins.MarginError):
        margins.devices(text, "nocell")
    with pytest.raises(margins.MarginError):
        margins.devices(text, "other")
    with pytest.raises(margins.MarginError):
        margins.least([], [])


def test_garbled_device_line_fails():
    text = ".subckt core A B\nX0 A B sg13_hv_nmos w=1u l=1u\n.ends\n"
    with pytest.raises(margins.MarginError):
        margins.devices(text, "core")
