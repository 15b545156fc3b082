# ============================================================================
# test_lead.py    lead branch found in the dccii schematic
# ============================================================================
from pathlib import Path

import pytest

from benches import model
from measure import spice

CASES = Path(__file__).parent / "cases" / "lead"


def test_branch_is_found():
    cap, resistor, shared = model.lead_devices((CASES / "branch.spice").read_text())
    assert (cap[0], resistor[0], shared) == ("XCP", "XRS", "LEAD")


def test_branch_is_found_in_either_order():
    text = (CASES / "branch.spice").read_text()
    swapped = text.replace("XRS LEAD CAP", "XRS XN LEAD").replace("XCP XN LEAD", "XCP LEAD CAP")
    cap, resistor, _ = model.lead_devices(swapped)
    assert cap[1:3] == ["LEAD", "CAP"] and resistor[1:3] == ["XN", "LEAD"]


def test_missing_branch_fails():
    with pytest.raises(spice.SpiceError):
        model.lead_devices((CASES / "no_branch.spice").read_text())


def test_levers_move_their_own_terms():
    ports = {"tau_beta_n": 0.9e-9, "tau_beta_p": 0.4e-9, "tau_alpha_n": 3.0e-9, "tau_alpha_p": 1.2e-9,
             "alpha_p": 1.0, "r2": 32e3, "rxp": 50.0, "g_z": 0.0, "c_z": 60e-15}
    buffer = {"tau": 1.2e-9, "c_in": 20e-15}
    parameters = {"tau_beta_n": 3.0e-9, "tau_beta_p": 2.5e-9, "tau_alpha_n": 3.0e-9, "c": 19e-12, "cp": 0.3e-12}
    moved = model.levers(parameters, ports, buffer)
    assert moved["buffer_pole_halved"]["tau_beta_n"] == pytest.approx(2.4e-9)
    assert moved["buffer_pole_halved"]["tau_beta_p"] == pytest.approx(1.9e-9)
    assert moved["xn_delay_halved"]["tau_beta_n"] == pytest.approx(2.75e-9)
    assert moved["xn_delay_halved"]["tau_alpha_n"] == pytest.approx(2.1e-9)
    assert moved["xn_delay_halved"]["tau_beta_p"] == pytest.approx(2.5e-9)
    assert moved["cnode_less_50ff"]["c"] == pytest.approx(18.95e-12)
    assert moved["no_lead"]["cp"] == 0.0 and parameters["cp"] == 0.3e-12
