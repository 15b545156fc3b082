# ============================================================================
# test_loops.py    tests of the Tian loop gain and margin
# ============================================================================
import numpy as np
import pytest

from measure import loops

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "loops"
FREQUENCY = np.logspace(3, 10, 701)


def two_pole(gain, first, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


# ---------------------------------------------------------------- Tian from the injections
def injections(amplifier_gain, source_impedance, load_impedance):
    """Node voltages and probe current of an inverting amplifier that senses
    its own load, broken at its output."""
    a, zs, zl = amplifier_gain, source_impedance, load_impedance
    # voltage injection: v_load = v_driver + 1, v_driver = -a v_load - zs v_load / zl
    v_load = 1 / (1 + a + zs / zl)
    v_driver = v_load - 1
    # current injection into the load node, probe shorted
    node = 1 / (1 / zl + (1 + a) / zs)
    from_driver = (-a * node - node) / zs
    return v_load, v_driver, -from_driver


def test_tian_matches_the_loaded_gain():
    v_load, v_driver, i_probe = injections(100.0, 1e3, 4e3)
    assert loops.loop_gain(v_load, v_driver, i_probe) == pytest.approx(100.0 * 4e3 / 5e3)


def test_tian_with_a_heavier_load():
    v_load, v_driver, i_probe = injections(100.0, 4e3, 1e3)
    assert loops.loop_gain(v_load, v_driver, i_probe) == pytest.approx(100.0 * 1e3 / 5e3)


# ---------------------------------------------------------------- margin
def test_margin_of_two_poles():
    gain = two_pole(1000.0, 1e4, 1e7)
    margin, peak = loops.margin(FREQUENCY, gain)
    # unity at 7.86 MHz, where u = f / 10 MHz solves u^2 (1 + u^2) = 1
    unity = 1e7 * np.sqrt((np.sqrt(5) - 1) / 2)
    expected = 180 - np.degrees(np.arctan(unity / 1e4)) - np.degrees(np.arctan(unity / 1e7))
    assert margin == pytest.approx(expected, abs=0.2)
    assert peak == pytest.approx(60.0, abs=0.1)


def test_positive_feedback_counts_zero():
    margin, _ = loops.margin(FREQUENCY, -two_pole(1000.0, 1e4, 1e7))
    assert margin == 0.0


def test_gain_below_unity_counts_180():
    margin, peak = loops.margin(FREQUENCY, two_pole(0.9, 1e6, 1e8))
    assert margin == 180.0
    assert peak == pytest.approx(20 * np.log10(0.9), abs=0.01)


def test_worst_of_two_crossings_in_both_orders():
    early = two_pole(1000.0, 1e4, 1e7)
    assert loops.margin(FREQUENCY, early)[0] < loops.margin(FREQUENCY, two_pole(1000.0, 1e4, 1e9))[0]


def test_empty_sweep_fails():
    with pytest.raises(loops.LoopError):
        loops.margin([], [])


# ---------------------------------------------------------------- netlist edits
def test_probe_moves_every_gate_on_the_net():
    text = (CASES / "cell.spice").read_text()
    probed = loops.insert_probe(text, "amp", "mid", "sg13_hv_nmos", (1,))
    assert "X9 out loop_probe_mid 0 0 sg13_hv_nmos" in probed
    assert "X4 copy loop_probe_mid 0 0 sg13_hv_nmos" in probed
    assert "X7 mid in 0 0" in probed
    assert "vprobe loop_probe_mid mid dc 0 ac {probe_v}" in probed
    assert probed.count("vprobe") == 1


def test_drain_on_the_net_stays():
    text = (CASES / "cell.spice").read_text()
    probed = loops.insert_probe(text, "amp", "mid", "sg13_hv_nmos", (1,))
    assert "X7 mid in" in probed and "X7 loop_probe_mid" not in probed


def test_resistor_either_way_round():
    text = (CASES / "cell.spice").read_text()
    probed = loops.insert_probe(text, "amp", "out", "rppd", (0, 1))
    assert "X2 fb loop_probe_out 0 rppd" in probed
    assert "X9 out mid" in probed


def test_net_in_another_case():
    text = (CASES / "cell.spice").read_text()
    probed = loops.insert_probe(text, "amp", "MID", "sg13_hv_nmos", (1,))
    assert "X9 out loop_probe_MID 0 0 sg13_hv_nmos" in probed
    assert "vprobe loop_probe_MID mid dc 0 ac {probe_v}" in probed


def test_probe_on_a_missing_net_or_cell_fails():
    text = (CASES / "cell.spice").read_text()
    with pytest.raises(loops.LoopError):
        loops.insert_probe(text, "amp", "nowhere", "sg13_hv_nmos", (1,))
    with pytest.raises(loops.LoopError):
        loops.insert_probe(text, "other", "mid", "sg13_hv_nmos", (1,))
    with pytest.raises(loops.LoopError):
        loops.insert_probe(text, "amp", "mid", "sg13_hv_pmos", (1,))


def test_least_margin_in_both_orders():
    first, second = ("a", 62.0, 40.0), ("b", 48.0, 55.0)
    assert loops.least([first, second])[0] == "b"
    assert loops.least([second, first])[0] == "b"
    with pytest.raises(loops.LoopError):
        loops.least([])
