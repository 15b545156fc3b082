# ============================================================================
# test_noise_parts.py    tests of the noise sums by schematic device
# ============================================================================
import pytest

from measure import noise_parts

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "noise_parts"


def devices(name):
    return noise_parts.cell_devices((CASES / name).read_text(), "core")


def matching():
    return noise_parts.match(devices("schematic.spice"), devices("extracted.spice"), "core")


def shares(point=1):
    names, values = noise_parts.read_raw((CASES / "fingers.raw").read_text())
    totals = noise_parts.device_totals(names, values[point])
    found = noise_parts.by_device(totals, {"xcore": "core"}, {"core": matching()})
    return {share.name: share for share in found}, values[point][names.index("onoise_spectrum")]


# ---------------------------------------------------------------- matching
def test_fingers_and_swapped_drain_find_their_device():
    found = matching().found
    assert found["X0"] == "XMA"
    assert found["X1"] == "XMA"
    assert found["X2"] == "XMB"


def test_unnamed_nets_of_a_chain_are_bound():
    found = matching().found
    assert [found[name] for name in ("X5", "X3", "X4", "X6")] == ["XR1", "XR2", "XR3", "XR4"]


def test_alike_schematic_devices_are_joined():
    found = matching().found
    assert found["X7"] == found["X8"] == "XC1+XC2"


def test_dummies_and_ties_are_kept_apart():
    result = matching()
    assert result.dummies == ["X9", "X10"]
    assert result.ties == ["Rfloat0"]
    assert "C0" not in result.found


def test_unmatched_finger_fails():
    with pytest.raises(noise_parts.NoiseError, match="X8 .* fits no schematic device"):
        noise_parts.match(devices("schematic.spice"), devices("unmatched.spice"), "core")


def test_ambiguous_finger_fails():
    fingers = [device for device in devices("extracted.spice") if device.name in ("X0", "X1")]
    with pytest.raises(noise_parts.NoiseError, match="fits 2 schematic devices .XMA, XMW."):
        noise_parts.match(devices("ambiguous.spice"), fingers, "core")


def test_schematic_device_without_finger_fails():
    fingers = [device for device in devices("extracted.spice") if device.name != "X2"]
    with pytest.raises(noise_parts.NoiseError, match="XMB has no extracted device"):
        noise_parts.match(devices("schematic.spice"), fingers, "core")


def test_unknown_model_and_missing_cell_fail():
    with pytest.raises(noise_parts.NoiseError, match="unknown model"):
        noise_parts.cell_devices(".subckt core A B\nX0 A B mystery w=1u\n.ends\n", "core")
    with pytest.raises(noise_parts.NoiseError, match="defined 0 times"):
        noise_parts.cell_devices("* empty\n", "core")
    with pytest.raises(noise_parts.NoiseError, match="without l"):
        noise_parts.cell_devices(".subckt core A B C D\nX0 A B C D sg13_hv_nmos w=1u\n.ends\n", "core")


# ---------------------------------------------------------------- sums
def test_fingers_add_in_power():
    found, total = shares()
    assert found["xdut.xcore.XMA"].power == pytest.approx(25e-18)
    assert found["xdut.xcore.XMA"].parts == 2
    assert found["xdut.xcore.XR1"].power == pytest.approx(4e-18)
    assert total == pytest.approx(30 ** 0.5 * 1e-9)


def test_percentages_come_to_the_total():
    found, total = shares()
    percent, whole = noise_parts.percentages(list(found.values()), total)
    assert percent["xdut.xcore.XMA"] == pytest.approx(100 * 25 / 30)
    assert percent["xdut.xcore.XMB"] == pytest.approx(100 / 30)
    assert whole == pytest.approx(100)
    assert percent["rsig"] == 0
    assert percent["xdut.xcore floating-node ties"] == 0


def test_shares_short_of_the_total_fail():
    found, total = shares()
    with pytest.raises(noise_parts.NoiseError, match="come to"):
        noise_parts.percentages(list(found.values()), 1.1 * total)


def test_ranking_in_both_orders():
    big = noise_parts.Share("big", "core", "mos", 9e-18, 1)
    small = noise_parts.Share("small", "core", "mos", 4e-18, 2)
    assert [share.name for share in noise_parts.ranked([big, small])] == ["big", "small"]
    assert [share.name for share in noise_parts.ranked([small, big])] == ["big", "small"]


# ---------------------------------------------------------------- vectors
def test_names_with_spaces_survive():
    names, values = noise_parts.read_raw((CASES / "fingers.raw").read_text())
    assert "onoise_n.xdut.xcore.x5.nr1_body thermal noise" in names
    assert len(values) == 2 and len(values[1]) == len(names)
    assert values[1][0] == 1e6


def test_garbled_vector_line_fails():
    with pytest.raises(noise_parts.NoiseError, match="unreadable variable line"):
        noise_parts.read_raw((CASES / "garbled.raw").read_text())


def test_garbled_or_missing_value_fails():
    text = (CASES / "fingers.raw").read_text()
    with pytest.raises(noise_parts.NoiseError):
        noise_parts.read_raw(text.replace("4.000000000000000e-09", "4.0e-09 x", 1))
    with pytest.raises(noise_parts.NoiseError, match="value lines"):
        noise_parts.read_raw(text.rsplit("\t", 1)[0])


def test_parts_off_their_total_fail():
    names, values = noise_parts.read_raw((CASES / "fingers.raw").read_text())
    point = list(values[1])
    point[names.index("onoise_n.xdut.xcore.x1.nsg13_hv_nmos_idid")] = 2e-9
    with pytest.raises(noise_parts.NoiseError, match="parts come to"):
        noise_parts.device_totals(names, point)


def test_device_outside_its_cell_fails():
    names, values = noise_parts.read_raw((CASES / "fingers.raw").read_text())
    names = [name.replace("xcore.x2.", "xcore.x99.") for name in names]
    totals = noise_parts.device_totals(names, values[1])
    with pytest.raises(noise_parts.NoiseError, match="x99 is no device of core"):
        noise_parts.by_device(totals, {"xcore": "core"}, {"core": matching()})
