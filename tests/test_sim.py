# ============================================================================
# test_sim.py    tests of the make sim summary and progress
# ============================================================================
import os
from pathlib import Path

import pytest

from measure import sim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sim"


def case(name, tmp_path):
    """A case log with its plot placeholder pointing at a file that exists."""
    picture = tmp_path / "tone.png"
    picture.write_bytes(b"\x89PNG")
    return (CASES / name).read_text().replace("PLOT", str(picture)), picture


# ---------------------------------------------------------------- summary
def test_summary_of_a_bench_log(tmp_path):
    text, _ = case("command.log", tmp_path)
    lines = sim.summary(sim.figures(text))
    assert lines == [
        "trim code       3",
        "lag             88.92 deg",
        "OUT/IN          0.951",
        "READY after EN  1.606 us",
    ]


def test_progress_lines_are_not_figures(tmp_path):
    text, _ = case("command.log", tmp_path)
    assert set(sim.figures(text)) == {"code", "ready_us", "in_peak_v", "out_peak_v", "out_in_ratio", "lag_deg"}


def test_garbled_lag_fails(tmp_path):
    text, _ = case("garbled.log", tmp_path)
    with pytest.raises(sim.SimError, match="lag_deg"):
        sim.summary(sim.figures(text))


def test_empty_log_fails():
    with pytest.raises(sim.SimError):
        sim.summary(sim.figures(""))


# ---------------------------------------------------------------- plot path
def test_plot_path(tmp_path):
    text, picture = case("command.log", tmp_path)
    assert sim.plot_path(text) == str(picture)


def test_missing_plot_fails(tmp_path):
    text, picture = case("command.log", tmp_path)
    picture.unlink()
    with pytest.raises(sim.SimError):
        sim.plot_path(text)


# ---------------------------------------------------------------- following the log
def bench_log(folder):
    path = folder / "spec" / "tone" / "tt" / "command.log"
    path.parent.mkdir(parents=True)
    return path


def test_follower_prints_whole_progress_lines(tmp_path, capsys):
    log = bench_log(tmp_path)
    follower = sim.Follower(tmp_path, started=0)
    log.write_text("tone: 1 of 11 us, supplies up\ncode = 3\ntone: 2.02 of")
    follower.poll()
    assert capsys.readouterr().out == "tone: 1 of 11 us, supplies up\n"
    with open(log, "a") as stream:
        stream.write(" 11 us, EN rises\n")
    follower.poll()
    assert capsys.readouterr().out == "tone: 2.02 of 11 us, EN rises\n"


def test_follower_ignores_an_older_log(tmp_path, capsys):
    log = bench_log(tmp_path)
    log.write_text("tone: from an earlier run\n")
    os.utime(log, (1000, 1000))
    follower = sim.Follower(tmp_path, started=2000)
    follower.poll()
    assert capsys.readouterr().out == ""
    with pytest.raises(sim.SimError):
        follower.text()
