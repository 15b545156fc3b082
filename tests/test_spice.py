# ============================================================================
# test_spice.py    tests of the ngspice figures and log reading
# ============================================================================
import os

import pytest

from measure import spice

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "spice"


def test_figures_from_a_file():
    found = spice.figures((CASES / "good.figures").read_text())
    assert found["lag_deg"] == pytest.approx(89.21)
    assert found["code"] == 3


def test_joined_note_fails():
    with pytest.raises(spice.SpiceError):
        spice.figures((CASES / "joined.figures").read_text())


def test_note_in_log_passes_the_check():
    spice.check_log((CASES / "joined.log").read_text())


def test_error_line_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_log((CASES / "timestep.log").read_text())


def test_missing_figure_fails():
    found = spice.figures((CASES / "good.figures").read_text())
    with pytest.raises(spice.SpiceError):
        spice.need(found, "thd_db")


def test_figures_go_to_their_own_file(tmp_path):
    deck = "\n".join([
        "* figures file",
        "r1 1 0 1k",
        "v1 1 0 1",
        ".control",
        "op",
        "let twice = 2*v(1)",
        'echo "twice_v = $&twice" >> FIGURES',
        'echo "note on the log only"',
        ".endc",
        ".end",
    ])
    found = spice.run(deck, tmp_path, "twice")
    assert found == {"twice_v": pytest.approx(2.0)}


def test_deck_without_figures_fails(tmp_path):
    deck = "* nothing written\nr1 1 0 1k\nv1 1 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "silent")


def test_header_moved_to_27_c(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp -40\n.param vdd=3.0\n.param dvdd=1.08\n")
    moved = spice.header_at(header, temp=27, vdd=3.3)
    assert ".temp 27" in moved and ".param vdd=3.3" in moved and ".param dvdd=1.08" in moved


def test_stale_or_missing_layout_fails(tmp_path):
    script = tmp_path / "layout" / "cell.tcl"
    gds = tmp_path / "build" / "cell.gds"
    script.parent.mkdir()
    gds.parent.mkdir()
    script.write_text("# layout\n")
    drawn = {"cell": ("layout/cell.tcl", "build/cell.gds")}
    with pytest.raises(spice.SpiceError):
        spice.check_drawn(tmp_path, drawn)
    gds.write_text("gds")
    os.utime(script, (2000, 2000))
    os.utime(gds, (1000, 1000))
    with pytest.raises(spice.SpiceError):
        spice.check_drawn(tmp_path, drawn)
    os.utime(gds, (3000, 3000))
    spice.check_drawn(tmp_path, drawn)


def test_layout_older_than_shared_procedures_fails(tmp_path):
    (tmp_path / "layout" / "lib").mkdir(parents=True)
    (tmp_path / "build").mkdir()
    for path, stamp in (("layout/cell.tcl", 1000), ("layout/lib/draw.tcl", 3000), ("build/cell.gds", 2000)):
        (tmp_path / path).write_text("x")
        os.utime(tmp_path / path, (stamp, stamp))
    drawn = {"cell": ("layout/cell.tcl", "layout/lib/draw.tcl", "build/cell.gds")}
    with pytest.raises(spice.SpiceError):
        spice.check_drawn(tmp_path, drawn)


def test_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.corner()
