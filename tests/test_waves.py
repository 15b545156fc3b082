# ============================================================================
# test_waves.py    tests of the wrdata reader
# ============================================================================
import pytest

from measure import waves

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "waves"


def test_reads_named_columns():
    table = waves.read_table(CASES / "good.txt")
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert waves.column(table, "V(OUT)")[2] == pytest.approx(-0.5)


def test_missing_file_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "absent.txt")


def test_garbled_row_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "garbled.txt")


def test_short_row_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "short.txt")


def test_missing_column_fails():
    table = waves.read_table(CASES / "good.txt")
    with pytest.raises(waves.WaveError):
        waves.column(table, "v(ready)")


def test_mean_of_a_ramp_and_a_step():
    t = [0.0, 1.0, 2.0, 4.0]
    x = [0.0, 1.0, 1.0, 3.0]
    assert waves.mean(t, x, 0.0, 2.0) == pytest.approx(0.75)
    assert waves.mean(t, x, 0.5, 1.5) == pytest.approx(0.875)
    assert waves.mean(t, x, 2.0, 4.0) == pytest.approx(2.0)


def test_mean_keeps_the_sign():
    t = [0.0, 1.0, 2.0]
    assert waves.mean(t, [-2e-6, -2e-6, -4e-6], 0.0, 2.0) == pytest.approx(-2.5e-6)


def test_mean_outside_the_run_fails():
    with pytest.raises(waves.WaveError):
        waves.mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


def test_mean_of_unsorted_time_fails():
    with pytest.raises(waves.WaveError):
        waves.mean([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)
