# ============================================================================
# test_op_buffer.py    tests of the buffer's devices in the op bench
# ============================================================================
import pathlib

import pytest

from benches import op
from measure import margins

TEXT = (pathlib.Path(__file__).parent / "cases" / "op" / "outbuf.spice").read_text()


def renamed(cell):
    return TEXT.replace(".subckt outbuf ", ".subckt drawn ").replace(f".subckt {cell} ", ".subckt outbuf ")


def test_fingers_in_both_orientations():
    groups = op.buffer_devices(TEXT)
    assert [device[0] for device in groups["buffer_top"]] == ["X0", "X1"]
    assert [device[0] for device in groups["buffer_follower"]] == ["X4", "X5"]


def test_least_of_each_name_in_both_orders():
    names = ["buffer_top", "buffer_top", "buffer_follower"]
    assert op.least_by_name(names, [0.40, 0.25, 0.90]) == {"buffer_top": 0.25, "buffer_follower": 0.90}
    assert op.least_by_name(names, [0.25, 0.40, -0.10]) == {"buffer_top": 0.25, "buffer_follower": -0.10}


def test_missing_follower_fails():
    with pytest.raises(margins.MarginError):
        op.buffer_devices(renamed("nofollower"))


def test_fingers_on_two_gates_fail():
    with pytest.raises(margins.MarginError):
        op.buffer_devices(renamed("twogates"))


def test_uneven_margins_fail():
    with pytest.raises(margins.MarginError):
        op.least_by_name(["buffer_top"], [0.1, 0.2])
    with pytest.raises(margins.MarginError):
        op.least_by_name([], [])
