# ============================================================================
# test_layout_rules.py    tests of the LU.b and wide-line spacing checks
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = REPO / "layout" / "layout_rules.py"

sys.path.insert(0, str(SCRIPT.parent))
sys.path.insert(0, str(REPO / "tests" / "cases" / "layout_rules"))
import layout_rules  # noqa: E402
import make_cases  # noqa: E402

RULES = ["LU.b"] + [rule[0] for rule in layout_rules.WIDE_RULES]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return make_cases.write_cases(str(tmp_path_factory.mktemp("layout_rules")))


def run(path, *arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), path, *arguments],
                          capture_output=True, text=True, check=False, env=environment)


def verdicts(result):
    """Rule line and the place lines below it, by rule name."""
    found = {}
    rule = None
    for line in result.stdout.splitlines():
        first = line.split()[0] if line.strip() else ""
        if first in RULES:
            rule = first
            found[rule] = [line]
        elif line.startswith(" ") and rule:
            found[rule].append(line)
        else:
            rule = None
    assert set(found) == set(RULES), result.stdout + result.stderr
    return found


def figure(line, name):
    return float(re.search(name + r" ([\d.]+) um", line)[1])


def passed(line):
    return line.rstrip().endswith("PASS")


# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------
def test_layer_numbers_from_the_kit():
    layers = layout_rules.kit_layers(os.environ.get("PDK_ROOT"))
    for name, layer in make_cases.LAYERS.items():
        assert layers[(name, "drawing")] == layer
    assert layers[("nSD", "block")] == (7, 21)
    assert layers[("PWell", "block")] == (46, 21)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_clean_case_passes(cases):
    result = run(cases["clean"])
    found = verdicts(result)
    assert result.returncode == 0
    assert figure(found["LU.b"][0], "worst") == pytest.approx(7.0, abs=0.05)
    assert "violations 0" in found["M1.e"][0] and passed(found["M1.e"][0])
    assert "violations 0" in found["M2.e"][0] and passed(found["M2.e"][0])


def test_nplus_25_um_from_the_only_tie_fails(cases):
    result = run(cases["lu_far"])
    found = verdicts(result)
    assert result.returncode == 1
    assert not passed(found["LU.b"][0])
    assert figure(found["LU.b"][0], "worst") == pytest.approx(27.0, abs=0.05)
    assert found["LU.b"][1:] == ["        N+ beyond 20 um at (27.000, 0.000) to (29.000, 2.000)"]


def test_only_the_far_part_of_a_long_nplus_is_reported(cases):
    found = verdicts(run(cases["lu_bar"]))
    assert figure(found["LU.b"][0], "worst") == pytest.approx(35.0, abs=0.05)
    left = float(re.search(r"at \(([\d.]+), ", found["LU.b"][1])[1])
    assert left == pytest.approx(22.0, abs=0.05)


def test_nplus_in_the_nwell_is_not_judged(cases):
    result = run(cases["lu_nwell"])
    assert result.returncode == 0
    assert figure(verdicts(result)["LU.b"][0], "worst") == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("case", ["lu_no_tie", "lu_uncontacted"])
def test_nplus_without_a_contacted_tie_fails(cases, case):
    result = run(cases[case])
    line = verdicts(result)["LU.b"][0]
    assert result.returncode == 1
    assert "no contacted substrate tie" in line and not passed(line)


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
def test_two_wide_metal1_lines_at_0_20_fail(cases):
    result = run(cases["m1_wide"])
    line = verdicts(result)["M1.e"][0]
    assert result.returncode == 1
    assert "violations 1" in line and not passed(line)
    assert figure(line, "least") == pytest.approx(0.20, abs=0.001)


def test_narrow_metal1_lines_at_0_20_pass(cases):
    result = run(cases["m1_narrow"])
    assert result.returncode == 0
    assert passed(verdicts(result)["M1.e"][0])


def test_metal2_at_0_23_beside_a_wide_line_fails(cases):
    result = run(cases["m2_wide"])
    line = verdicts(result)["M2.e"][0]
    assert result.returncode == 1
    assert figure(line, "least") == pytest.approx(0.23, abs=0.001)


def test_metal2_run_of_0_8_passes(cases):
    result = run(cases["m2_short_run"])
    assert result.returncode == 0
    assert "violations 0" in verdicts(result)["M2.e"][0]


def test_lines_over_10_um_wide_need_0_6(cases):
    result = run(cases["wide_f"])
    found = verdicts(result)
    assert result.returncode == 1
    for rule in ("M1.f", "M4.f"):
        assert "violations 1" in found[rule][0]
        assert figure(found[rule][0], "least") == pytest.approx(0.5, abs=0.001)
    assert passed(found["M1.e"][0]) and passed(found["M4.e"][0])


def test_topmetal2_needs_5_um_over_a_50_um_run(cases):
    result = run(cases["tm2"])
    line = verdicts(result)["TM2.bR"][0]
    assert result.returncode == 1
    assert "violations 1" in line
    assert figure(line, "least") == pytest.approx(4.0, abs=0.001)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def test_empty_cell_has_nothing_to_judge(cases):
    result = run(cases["empty"])
    assert result.returncode == 0
    assert all("nothing to judge" in lines[0] for lines in verdicts(result).values())


def test_report_lists_the_violations(cases, tmp_path):
    report = tmp_path / "rules.txt"
    result = run(cases["m1_wide"], "--report", str(report))
    assert result.returncode == 1
    assert "space 0.200 um at (0.000, 0.500) to (2.000, 0.700)" in report.read_text()


@pytest.mark.parametrize("case, arguments, message", [
    ("missing",  [],                   "no such file"),
    ("garbled",  [],                   "cannot read"),
    ("two_tops", [],                   "2 top cells"),
    ("clean",    ["--cell", "nosuch"], "has no cell nosuch"),
])
def test_bad_input_fails(cases, case, arguments, message):
    result = run(cases[case], *arguments)
    assert result.returncode == 2
    assert message in result.stderr and "PASS" not in result.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result = run(str(path))
    assert result.returncode == 2 and "is empty" in result.stderr


def test_missing_layer_map_fails(cases, tmp_path):
    result = run(cases["clean"], environment={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert result.returncode == 2 and "layer map" in result.stderr
