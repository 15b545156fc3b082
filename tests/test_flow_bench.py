# ============================================================================
# test_flow_bench.py : tests of the flow bench's report readers
# ============================================================================

import pathlib
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "flow"

sys.path.insert(0, str(REPO / "flow"))
import flow_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text(encoding="utf-8")


def timing(name):
    return flow_bench.read_timing(case(name), name)


# ----------------------------------------------------------------------------
# Timing logs
# ----------------------------------------------------------------------------
def test_known_slack_at_each_corner():
    assert timing("timing_slow.log") == (5.4652, 0.3848)
    assert timing("timing_fast.log") == (5.9310, 0.1300)


def test_negative_slack_keeps_its_sign():
    assert timing("timing_negative_hold.log") == (5.9310, -0.0421)


@pytest.mark.parametrize("name", [
    "timing_cut.log",
    "timing_infinite.log",
    "timing_twice.log",
    "timing_unannotated.log",
    "timing_no_annotation.log",
])
def test_unreadable_timing_log_fails(name):
    with pytest.raises(flow_bench.ReportError):
        timing(name)


def test_missing_log_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.read_text(CASES / "absent.log")


# ----------------------------------------------------------------------------
# Worst over corners
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("per_corner", [
    {"slow": (5.4652, 0.3848), "fast": (5.9310, 0.1300)},
    {"fast": (5.9310, 0.1300), "slow": (5.4652, 0.3848)},
    {"slow": (5.9310, 0.1300), "fast": (5.4652, 0.3848)},
    {"fast": (5.4652, 0.3848), "slow": (5.9310, 0.1300)},
])
def test_worst_setup_and_hold_in_either_order(per_corner):
    assert flow_bench.worst(per_corner) == (5.4652, 0.1300)


def test_worst_takes_a_negative_slack():
    assert flow_bench.worst({"slow": (-0.5, 0.2), "fast": (0.3, -0.01)}) == (-0.5, -0.01)


def test_worst_of_nothing_fails():
    with pytest.raises(flow_bench.ReportError):
        flow_bench.worst({})


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
def test_clean_route_has_no_violation():
    assert flow_bench.read_violations("drc_markers 0\nunrouted_nets 0\n", "", "clean") == 0


def test_known_violations_and_opens_add_up():
    report = case("drc_moved_cells.rpt")
    assert flow_bench.read_violations("drc_markers 7\nunrouted_nets 1\n", report, "moved") == 8


@pytest.mark.parametrize("log, report", [
    ("drc_markers 5\nunrouted_nets 0\n", "drc_moved_cells.rpt"),
    ("drc_markers 0\n", None),
    ("drc_markers x\nunrouted_nets 0\n", None),
    ("", None),
    ("drc_markers 7\nunrouted_nets 0\n", "drc_cut.rpt"),
])
def test_unreadable_violation_count_fails(log, report):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.read_violations(log, case(report) if report else "", "bad")


# ----------------------------------------------------------------------------
# Whole bench
# ----------------------------------------------------------------------------
def test_bench_without_routed_design_fails(tmp_path, capsys):
    status = flow_bench.main(["--results", str(tmp_path / "none"), "--work", str(tmp_path / "work")])
    assert status != 0
    assert "setup_slack_ns" not in capsys.readouterr().out
