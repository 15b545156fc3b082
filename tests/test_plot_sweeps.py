# ============================================================================
# test_plot_sweeps.py    tests of the sweep record reader
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "sweeps"
SPEC = importlib.util.spec_from_file_location("plot_sweeps", Path(__file__).parents[1] / "doc" / "plot_sweeps.py")
plot_sweeps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_sweeps)


def test_rows_and_failed_points():
    rows = plot_sweeps.read_record(CASES / "good.csv")
    assert len(rows) == 3
    assert rows[1]["error"].startswith("failed")
    frequency, lag = plot_sweeps.numbers(rows, "frequency_hz", "lag_deg")
    assert frequency == [1e6, 3e6]
    assert lag == [89.5, 148.0]


def test_short_row_fails():
    with pytest.raises(plot_sweeps.RecordError):
        plot_sweeps.read_record(CASES / "garbled.csv")


def test_word_for_a_number_fails():
    with pytest.raises(plot_sweeps.RecordError):
        plot_sweeps.numbers(plot_sweeps.read_record(CASES / "word.csv"), "lag_deg")


def test_missing_record_fails():
    with pytest.raises(plot_sweeps.RecordError):
        plot_sweeps.read_record(CASES / "frequency_nokit.csv")


def test_lag_difference_sign_and_size():
    rows = plot_sweeps.read_record(CASES / "agreement.csv")
    frequency, difference = plot_sweeps.lag_difference(rows, 2)
    assert list(frequency) == [1e5, 1e6]
    assert difference == pytest.approx([-0.5, 1.0])


def test_lag_difference_needs_both_sources():
    rows = plot_sweeps.read_record(CASES / "agreement.csv")
    with pytest.raises(plot_sweeps.RecordError):
        plot_sweeps.lag_difference(rows, 5)
