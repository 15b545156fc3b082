# ============================================================================
# test_plot.py    tests of the tone picture
# ============================================================================
import numpy as np
import pytest

from measure import plot


def run(stop=11e-6, points=22001):
    t = np.linspace(0, stop, points)
    vin = 1.65 + 0.3 * np.sin(2 * np.pi * 1e6 * t)
    vout = 1.65 + 0.285 * np.sin(2 * np.pi * 1e6 * t - np.pi / 2) * (t > 3.6e-6)
    ready = 1.2 * (t > 3.6e-6)
    return t, vin, vout, ready


def test_small_png(tmp_path):
    path = plot.tone_plot(tmp_path / "tone.png", *run(), 2.02e-6, (9e-6, 11e-6), "tt")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 10_000 < len(data) < plot.LIMIT_BYTES


def test_unequal_lengths_fail(tmp_path):
    t, vin, vout, ready = run()
    with pytest.raises(plot.PlotError):
        plot.tone_plot(tmp_path / "tone.png", t, vin, vout[:-1], ready, 2.02e-6, (9e-6, 11e-6), "tt")


def test_window_outside_run_fails(tmp_path):
    with pytest.raises(plot.PlotError):
        plot.tone_plot(tmp_path / "tone.png", *run(stop=8e-6), 2.02e-6, (9e-6, 11e-6), "tt")
