# ============================================================================
# test_fit.py    tests of the model's fits and of the model itself
# ============================================================================
import math
import shutil
import subprocess

import numpy as np
import pytest

from measure import fit, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "fit"
ROOT = CASES.parents[2]
FREQUENCY = np.logspace(5, 7, 21)
BRANCH = {"rs": 3e3, "cp": 0.3e-12}


# ---------------------------------------------------------------- known answers
def test_first_order_gain_and_pole():
    values = 0.98 / (1 + 2j * np.pi * FREQUENCY * 3e-9)
    gain, tau = fit.first_order(FREQUENCY, values)
    assert gain == pytest.approx(0.98, rel=1e-4)
    assert tau == pytest.approx(3e-9, rel=1e-3)


def test_first_order_keeps_a_swapped_sign():
    values = -0.98 / (1 + 2j * np.pi * FREQUENCY * 3e-9)
    gain, tau = fit.first_order(FREQUENCY, values)
    assert gain == pytest.approx(-0.98, rel=1e-4)
    assert tau == pytest.approx(3e-9, rel=1e-3)


def test_impedance_zero():
    values = 54 * (1 + 2j * np.pi * FREQUENCY * 180e-9)
    resistance, tau = fit.first_order_zero(FREQUENCY, values)
    assert resistance == pytest.approx(54, rel=1e-3)
    assert tau == pytest.approx(180e-9, rel=1e-3)


def test_series_rc():
    values = 180 + 1 / (2j * np.pi * FREQUENCY * 19e-12)
    resistance, capacitance = fit.series_rc(FREQUENCY, values)
    assert resistance == pytest.approx(180, rel=1e-3)
    assert capacitance == pytest.approx(19e-12, rel=1e-4)


def test_shunt_capacitance():
    conductance, capacitance = fit.shunt_gc(FREQUENCY, 4e-7 + 2j * np.pi * FREQUENCY * 56e-15)
    assert conductance == pytest.approx(4e-7)
    assert capacitance == pytest.approx(56e-15, rel=1e-6)


def test_lead_branch_of_a_table():
    branch = fit.lead_branch(waves.read_table(CASES / "lead.txt"))
    assert branch["rs"] == pytest.approx(2.9e3, rel=0.01)
    assert branch["cp"] == pytest.approx(0.31e-12, rel=1e-3)


def test_lead_branch_is_taken_out_of_r1():
    table = waves.read_table(CASES / "ports.txt")
    plain = fit.dccii_ports(table)
    frequency, mask = fit.band(table)
    rxn = fit.complex_column(table, "rxn")[mask]
    admittance = 1 / (fit.complex_column(table, "r1p")[mask] - rxn)
    loaded = admittance + fit.branch_admittance(2 * np.pi * frequency, BRANCH)
    table["r1p_re"] = np.array(table["r1p_re"], dtype=float)
    table["r1p_im"] = np.array(table["r1p_im"], dtype=float)
    table["r1p_re"][mask] = (1 / loaded + rxn).real
    table["r1p_im"][mask] = (1 / loaded + rxn).imag
    assert fit.dccii_ports(table, BRANCH)["r1"] == pytest.approx(plain["r1"], rel=1e-6)
    assert fit.dccii_ports(table)["r1"] < plain["r1"] * 0.999


# ---------------------------------------------------------------- tables of a run
def test_ports_of_a_run():
    ports = fit.dccii_ports(waves.read_table(CASES / "ports.txt"))
    assert ports["alpha_n"] == pytest.approx(0.989, abs=0.005)
    assert ports["alpha_p"] == pytest.approx(0.994, abs=0.005)
    assert ports["r1"] == pytest.approx(8000, rel=0.01)
    assert ports["r2"] == pytest.approx(32000, rel=0.01)
    assert 40 < ports["rxn"] < 70
    assert 20e-15 < ports["c_z"] < 200e-15


def test_wrong_sign_is_refused():
    ports = fit.dccii_ports(waves.read_table(CASES / "ports.txt"))
    buffer = fit.outbuf(waves.read_table(CASES / "outbuf.txt"))
    node = fit.cnode(waves.read_table(CASES / "cnode.txt"))
    fit.model_parameters(ports, buffer, node, BRANCH)
    ports["alpha_n"] = -ports["alpha_n"]
    with pytest.raises(fit.FitError):
        fit.model_parameters(ports, buffer, node, BRANCH)


def test_poles_add_to_both_beta_terms():
    ports = fit.dccii_ports(waves.read_table(CASES / "ports.txt"))
    buffer = fit.outbuf(waves.read_table(CASES / "outbuf.txt"))
    node = fit.cnode(waves.read_table(CASES / "cnode.txt"))
    slow = dict(buffer, tau=buffer["tau"] + 1e-9)
    first = fit.model_parameters(ports, buffer, node, BRANCH)
    second = fit.model_parameters(ports, slow, node, BRANCH)
    for name in ("tau_beta_n", "tau_beta_p"):
        assert second[name] - first[name] == pytest.approx(1e-9, rel=1e-6)


def test_garbled_table_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "ports_garbled.txt")


def test_missing_table_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "no_such_ports.txt")


def test_short_band_fails():
    with pytest.raises(fit.FitError):
        fit.dccii_ports(waves.read_table(CASES / "ports_short.txt"))


# ---------------------------------------------------------------- the model
def model_phase(tmp_path, parameters, frequency=1e6):
    if not (shutil.which("openvaf") and shutil.which("ngspice")):
        pytest.fail("openvaf and ngspice are needed")
    osdi = tmp_path / "apf.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "apf.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    deck = tmp_path / "model.sp"
    deck.write_text("* model\n" + fit.model_card("apf_model", parameters)
                    + "vsig in 0 dc 0 ac 1\nnapf in out 0 apf_model\n"
                    + f".control\npre_osdi {osdi}\nac lin 1 {frequency:g} {frequency:g}\n"
                    + "let lag = -180/pi*ph(v(out)/v(in))\nlet gain = mag(v(out)/v(in))\n"
                    + 'echo "lag = $&lag" > result.txt\necho "gain = $&gain" >> result.txt\n.endc\n.end\n')
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    found = dict(line.split(" = ") for line in (tmp_path / "result.txt").read_text().splitlines())
    return float(found["lag"]), float(found["gain"])


IDEAL = {"rxn": 0, "rxp": 0, "rhold": 1e-3, "r1": 8e3, "r2": 32e3, "c": 19.9e-12}


def test_model_is_the_ideal_all_pass(tmp_path):
    lag, gain = model_phase(tmp_path, IDEAL)
    assert lag == pytest.approx(2 * math.degrees(math.atan(2 * math.pi * 1e6 * 8e3 * 19.9e-12)), abs=0.01)
    assert gain == pytest.approx(1.0, abs=1e-4)


def test_model_carries_the_lead_branch(tmp_path):
    # ideal conveyor: H = 1 - 2 R1 / (Z1 + 1/sC), Z1 = R1 || (Rs + 1/sCp)
    parameters = dict(IDEAL, **BRANCH)
    lag, gain = model_phase(tmp_path, parameters)
    s = 2j * math.pi * 1e6
    z1 = 1 / (1 / 8e3 + 1 / (BRANCH["rs"] + 1 / (s * BRANCH["cp"])))
    h = 1 - 2 * 8e3 / (z1 + 1 / (s * 19.9e-12))
    assert lag == pytest.approx(-math.degrees(np.angle(h)), abs=0.01)
    assert gain == pytest.approx(abs(h), abs=1e-4)
    plain, _ = model_phase(tmp_path, IDEAL)
    assert plain - lag > 0.5


def test_model_follows_the_balance_of_alpha(tmp_path):
    # Eq. 4 of the DCCII paper with aN = 0.9: lag = atan(x) + atan(x (1 + 2e))
    parameters = dict(IDEAL, alpha_n=0.9)
    lag, _ = model_phase(tmp_path, parameters)
    x = 2 * math.pi * 1e6 * 8e3 * 19.9e-12
    e = 0.9 * 4 / 2 / 2 - 1
    expected = math.degrees(math.atan(x) + math.atan(x * (1 + 2 * e)))
    assert lag == pytest.approx(expected, abs=0.02)
