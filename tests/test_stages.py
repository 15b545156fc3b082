# ============================================================================
# test_stages.py    tests of the node voltages carried between stages
# ============================================================================
from pathlib import Path

import pytest

from measure import stages

CASES = Path(__file__).parent / "cases" / "stages"


def test_reads_every_node():
    state = stages.read_state(CASES / "good.ic")
    assert len(state) == 9
    assert state["xbench.xana.cnode"] == pytest.approx(1.84618)
    assert state["xbench.xana.xcore.dn"] == pytest.approx(-2.5e-3)


def test_garbled_state_fails():
    with pytest.raises(stages.StageError):
        stages.read_state(CASES / "garbled.ic")


def test_missing_or_empty_state_fails():
    with pytest.raises(stages.StageError):
        stages.read_state(CASES / "absent.ic")
    with pytest.raises(stages.StageError):
        stages.read_state(CASES / "empty.ic")


def test_sources_are_not_carried():
    carried = stages.carried(stages.read_state(CASES / "good.ic"))
    assert "xbench.avdd" not in carried
    assert "xbench.sig" not in carried
    assert "xbench.clk_drive" not in carried
    assert "xbench.core_drive" not in carried
    assert carried["xbench.vcm"] == pytest.approx(1.64843)


def test_analog_part_moves_into_the_macro():
    carried = stages.carried(stages.read_state(CASES / "good.ic"), stages.analog_to_macro)
    assert carried["xbench.xdut.xana.cnode"] == pytest.approx(1.84618)
    assert carried["xbench.xdut.en_core"] == pytest.approx(1.2)
    assert carried["in"] == pytest.approx(1.64843)
    assert "xbench.xana.cnode" not in carried


def test_macro_moves_back_without_the_sequencer():
    assert stages.macro_to_analog("xbench.xdut.xana.cnode") == "xbench.xana.cnode"
    assert stages.macro_to_analog("xbench.xdut.out_on") == "xbench.out_on"
    assert stages.macro_to_analog("xbench.xdut.xseq.xrouted.net3") is None
    assert stages.macro_to_analog("out") == "out"


def test_ic_lines_round_trip(tmp_path):
    state = {"xbench.vcm": 1.25, "in": -0.125}
    path = tmp_path / "state.ic"
    path.write_text(stages.ic_lines(state))
    assert stages.read_state(path) == state


def test_a_dropped_node_fails():
    log = "Warning : IC on non-existent node - xbench.xdut.xana.cnode, ignored\n"
    with pytest.raises(stages.StageError):
        stages.check_carried(log)
    stages.check_carried("Note: Simulation executed from .control section\n")


def held_state(en_core, ready):
    return {"xbench.xdut.en_core": en_core, "xbench.xdut.cap_on": 1.2,
            "xbench.xdut.out_on": 1.2, "ready": ready}


def test_handover_needs_the_outputs_high():
    stages.check_held(held_state(1.19, 1.2), 1.2)
    with pytest.raises(stages.StageError):
        stages.check_held(held_state(0.6, 1.2), 1.2)
    with pytest.raises(stages.StageError):
        stages.check_held(held_state(1.2, 0.0), 1.2)
    with pytest.raises(stages.StageError):
        stages.check_held({"ready": 1.2}, 1.2)
