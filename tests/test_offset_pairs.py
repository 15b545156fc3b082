# ============================================================================
# test_offset_pairs.py    tests of the per-group mismatch runs and summary
# ============================================================================
import math

import pytest

from benches import offset_pairs
from measure import mismatch, spice

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "offset_pairs"
GROUPS = {"pair": {"pair": ["MA", "MB"]}, "tail": {"pair": ["MT"]},
          "load": {"pair": ["R1", "R2", "C1", "C2"]}}


def cell(name, file):
    return mismatch.subckts((CASES / file).read_text())[name][0]


def owners(file):
    return mismatch.group_of_instances("pair", cell("pair", "schematic.spice"), cell("pair", file), GROUPS)


# ---------------------------------------------------------------- fingers to devices
def test_fingers_match_their_devices():
    found = mismatch.match(cell("pair", "schematic.spice"), cell("pair", "extracted.spice"))
    names = {finger: None if unit is None else "+".join(unit.names) for finger, unit in found.items()}
    assert names == {"X0": "XMA", "X1": "XMA", "X2": "XMB", "X3": "XMB", "X4": "XMT", "X5": None,
                     "X6": "XR2", "X7": "XR1", "X8": "XC1+XC2", "X9": "XC1+XC2"}


def test_swapped_drain_and_source_match():
    swapped = mismatch.match(cell("pair", "schematic.spice"), cell("pair", "extracted.spice"))["X1"]
    assert swapped.name == "XMA"


def test_groups_of_schematic_and_extracted():
    assert owners("extracted.spice") == {"X0": "pair", "X1": "pair", "X2": "pair", "X3": "pair",
                                         "X4": "tail", "X5": None, "X6": "load", "X7": "load",
                                         "X8": "load", "X9": "load"}
    assert owners("schematic.spice") == {"XMA": "pair", "XMB": "pair", "XMT": "tail", "XR1": "load",
                                         "XR2": "load", "XC1": "load", "XC2": "load"}


def test_unmatched_finger_fails():
    with pytest.raises(mismatch.MismatchError, match="X0"):
        mismatch.match(cell("pair", "schematic.spice"), cell("pair", "unmatched.spice"))


def test_ambiguous_finger_fails():
    with pytest.raises(mismatch.MismatchError, match="fits no device or several"):
        mismatch.match(cell("chain", "ambiguous_schematic.spice"), cell("chain", "ambiguous.spice"))


def test_missing_finger_width_fails():
    fingers = [item for item in cell("pair", "extracted.spice") if item.name != "X3"]
    with pytest.raises(mismatch.MismatchError, match="XMB"):
        mismatch.match(cell("pair", "schematic.spice"), fingers)


def test_device_in_no_group_or_two_fails():
    schematic, extracted = cell("pair", "schematic.spice"), cell("pair", "extracted.spice")
    with pytest.raises(mismatch.MismatchError, match="MT is in no group"):
        mismatch.group_of_instances("pair", schematic, extracted, {"pair": GROUPS["pair"], "load": GROUPS["load"]})
    twice = dict(GROUPS, again={"pair": ["MT"]})
    with pytest.raises(mismatch.MismatchError, match="MT"):
        mismatch.group_of_instances("pair", schematic, extracted, twice)


def test_parallel_devices_split_between_groups_fail():
    split = {"pair": {"pair": ["MA", "MB", "C1"]}, "tail": {"pair": ["MT"]}, "load": {"pair": ["R1", "R2", "C2"]}}
    with pytest.raises(mismatch.MismatchError, match="parallel"):
        mismatch.group_of_instances("pair", cell("pair", "schematic.spice"), cell("pair", "extracted.spice"), split)


# ---------------------------------------------------------------- mm_ok on the devices outside the group
def switched(file, active):
    texts = [(CASES / "top.spice").read_text(), (CASES / file).read_text()]
    body = "xtop a b out outb vdd 0 top\n"
    groups = {"pair": owners(file)}
    devices = offset_pairs.placed(texts, body, groups)
    group_of = {path: group for path, _, group in devices}
    draws = {path: {key: 0.5 for key in mismatch.DRAWS[item.kind]} for path, item, _ in devices if item.kind != "cap"}
    netlist, top = mismatch.flat_netlist(texts, body, offset_pairs.device_setting(group_of, active, draws))
    found, copy = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            copy = words[1]
        elif mismatch.device(words):
            switch = [word for word in words if word.startswith("mm_ok=")]
            assert len(switch) == 1
            found[f"{copy}.{words[0]}"] = switch[0] == "mm_ok=1"
    return found, top


def test_mm_ok_off_outside_the_group_on_extracted_fingers():
    found, top = switched("extracted.spice", {"pair"})
    on = sorted(name for name, value in found.items() if value)
    assert on == [f"pair__xtop_{side}.X{index}" for side in ("xleft", "xright") for index in range(4)]
    assert len(found) == 20
    assert "top__xtop" in top


def test_mm_ok_off_outside_the_group_on_schematic_devices():
    found, _ = switched("schematic.spice", {"tail", "load"})
    on = sorted(name.split(".")[1] for name, value in found.items() if value)
    assert on == ["XMT", "XMT", "XR1", "XR1", "XR2", "XR2"]


def test_dummies_only_with_every_device():
    found, _ = switched("extracted.spice", {"pair", "tail", "load"})
    assert not found["pair__xtop_xleft.X5"]
    found, _ = switched("extracted.spice", {"pair", "tail", "load", None})
    assert found["pair__xtop_xleft.X5"]
    assert not found["pair__xtop_xleft.X8"]


def test_draws_follow_each_place():
    texts = [(CASES / "top.spice").read_text(), (CASES / "schematic.spice").read_text()]
    body = "xtop a b out outb vdd 0 top\n"
    devices = offset_pairs.placed(texts, body, {"pair": owners("schematic.spice")})
    group_of = {path: group for path, _, group in devices}
    draws = {path: {key: 2.0 if "xleft" in path else 3.0 for key in mismatch.DRAWS[item.kind]}
             for path, item, _ in devices if item.kind != "cap"}
    netlist, _ = mismatch.flat_netlist(texts, body, offset_pairs.device_setting(group_of, {"pair"}, draws))
    copies = netlist.split(".subckt ")
    left = next(part for part in copies if part.startswith("pair__xtop_xleft"))
    right = next(part for part in copies if part.startswith("pair__xtop_xright"))
    assert left.count("mm_w=2 ") == 2 and "mm_w=3" not in left
    assert right.count("mm_w=3 ") == 2 and "mm_w=2" not in right


def test_reversed_devices_keep_every_line():
    text = ".subckt a x y\nX0 x y b\nX1 y x b\n.ends\n"
    assert offset_pairs.reversed_devices(text) == ".subckt a x y\nX1 y x b\nX0 x y b\n.ends\n"
    with pytest.raises(mismatch.MismatchError):
        offset_pairs.reversed_devices(".subckt a x\n.param p=1\n.ends\n")


# ---------------------------------------------------------------- models
def test_models_take_draws_from_the_instance():
    text, keys = mismatch.fixed_models((CASES / "models.lib").read_text())
    assert keys == {"nfet": ["delvto", "l", "w"], "res": ["nsmm_rsh"]}
    assert "w='(mm_ok != 1 ? (w) : mm_w)'" in text
    assert "delvto='(mm_ok != 1 ? (0) : mm_delvto)'" in text
    assert "nsmm_rsh='(mm_ok != 1 ? (1) : mm_nsmm_rsh)'" in text
    assert "mm_ok=1 mm_delvto=0 mm_l=0 mm_w=0 as=0" in text
    assert "mm_ok=1 mm_nsmm_rsh=0 b=0" in text
    assert "tc1='agauss(1, 0.1, 3)'" in text


def test_garbled_models_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.fixed_models(".subckt r a b\n.param mm_ok=1\nR1 a b r='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1)'\n.ends\n")
    with pytest.raises(mismatch.MismatchError):
        mismatch.fixed_models(".subckt r a b\n.param mm_ok=1\nR1 a b agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))\n.ends\n")


def test_header_without_mismatch_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.fixed_header(".option seed=1\n.temp 27\n", tmp_path)


# ---------------------------------------------------------------- summary over samples
def test_known_sigma_and_shares():
    rows, sigma_all, total = offset_pairs.shares(offset_pairs.samples(CASES / "samples_good"))
    assert sigma_all == pytest.approx(2.0)
    assert rows == [("wide", pytest.approx(2.0), pytest.approx(1.0)),
                    ("narrow", pytest.approx(1.0), pytest.approx(0.25))]
    assert total == pytest.approx(1.25)


def test_shares_in_the_other_order():
    rows, _, total = offset_pairs.shares(offset_pairs.samples(CASES / "samples_swapped"))
    assert [row[0] for row in rows] == ["narrow", "wide"]
    assert rows[0][1] == pytest.approx(2.0) and rows[1][2] == pytest.approx(0.25)
    assert total == pytest.approx(1.25)


@pytest.mark.parametrize("folder", ["samples_garbled", "samples_missing", "samples_gap", "samples_other_groups"])
def test_bad_samples_fail(folder):
    with pytest.raises(spice.SpiceError):
        offset_pairs.samples(CASES / folder)


def test_report_gives_the_superposition_error():
    results = {"reference": 910e3, "all": 910e3, "nominal": 900e3}
    results.update({group: 900e3 + 1e3 for group in offset_pairs.GROUPS})
    found = spice.figures(offset_pairs.report(results))
    assert found["vos_all_mv"] == pytest.approx(910.0)
    assert found["superposition_error_mv"] == pytest.approx(len(offset_pairs.GROUPS) - 10.0)
    assert not math.isnan(found["vos_copies_mv"])


def test_offset_deck_body():
    body = offset_pairs.offset_body()
    assert "apf_analog" in body and ".control" not in body and ".include" not in body
