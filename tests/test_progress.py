# ============================================================================
# test_progress.py    tests of the ngspice runs with progress lines
# ============================================================================
import io
import math

import numpy as np
import pytest

from measure import progress, spice, waves

RC = """* rc step
v1 a 0 pulse(0 1 0 1n 1n 0.499u 1u)
r1 a b 100
c1 b 0 1n
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(b)
{control}
wrdata rc.txt v(b)
.endc
.end
"""


# Pauses on the source's edges, where ngspice has a breakpoint already.
EDGES = [(1e-6, "first"), (2e-6, "second")]


def rc_run(tmp_path, marks):
    told = []
    control = "\n".join(progress.staged("tran 1n 3u 0 10n", marks))
    progress.run(RC.format(control=control), tmp_path, "rc", tell=told.append)
    table = waves.read_table(tmp_path / "rc.txt")
    return told, waves.column(table, "time"), waves.column(table, "v(b)")


# ---------------------------------------------------------------- staged runs
def test_marks_are_told_in_order(tmp_path):
    told, _, _ = rc_run(tmp_path, EDGES)
    assert told == ["first", "second"]


def test_staged_run_gives_the_rc_step(tmp_path):
    _, t, v = rc_run(tmp_path, EDGES)
    at_tau = np.interp(100.5e-9, t, v)
    assert at_tau == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_pauses_on_edges_leave_the_run_unchanged(tmp_path):
    (tmp_path / "plain").mkdir()
    (tmp_path / "staged").mkdir()
    _, t_plain, v_plain = rc_run(tmp_path / "plain", [])
    _, t_staged, v_staged = rc_run(tmp_path / "staged", EDGES)
    assert t_staged.size == t_plain.size
    assert t_staged == pytest.approx(t_plain, abs=1e-15)
    assert v_staged == pytest.approx(v_plain, abs=1e-9)


def test_unknown_device_fails(tmp_path):
    deck = RC.replace("c1 b 0 1n", "q1 b 0 0 nomodel").format(control="tran 1n 3u")
    with pytest.raises(spice.SpiceError):
        progress.run(deck, tmp_path, "rc", tell=lambda text: None)


# ---------------------------------------------------------------- forwarding
def test_forward_keeps_every_line_and_tells_progress():
    log, told = io.StringIO(), []
    lines = ["Doing analysis\n", "progress: 1 of 11 us\n", "x progress: not at the start\n"]
    assert progress.forward(lines, log, told.append) == 1
    assert told == ["1 of 11 us"]
    assert log.getvalue() == "".join(lines)
