# ============================================================================
# test_tone.py    tests of the tone measurements
# ============================================================================
from pathlib import Path

import numpy as np
import pytest

from measure import tone, waves

FREQUENCY = 1e6


def samples(lag_deg=0.0, amplitude=0.3, offset=1.65, harmonic=0.0, stop=10e-6, step=2e-9):
    t = np.arange(0, stop, step)
    phase = 2 * np.pi * FREQUENCY * t
    x = offset + amplitude * np.sin(phase - np.radians(lag_deg))
    x += harmonic * np.sin(2 * phase)
    return t, x


# ---------------------------------------------------------------- lag
def test_known_lag():
    t, vin = samples()
    _, vout = samples(lag_deg=89.2, amplitude=0.29)
    assert tone.lag_deg(t, vin, vout, FREQUENCY, 5e-6) == pytest.approx(89.2, abs=0.01)


def test_swapped_sign_gives_lead():
    t, vin = samples()
    _, vout = samples(lag_deg=-45.0)
    assert tone.lag_deg(t, vin, vout, FREQUENCY, 5e-6) == pytest.approx(-45.0, abs=0.01)


def test_swapped_inputs_negate():
    t, vin = samples()
    _, vout = samples(lag_deg=30.0)
    assert tone.lag_deg(t, vout, vin, FREQUENCY, 5e-6) == pytest.approx(-30.0, abs=0.01)


def test_amplitude_factor_of_two():
    t, x = samples(amplitude=0.15)
    amplitude, _ = tone.fit(t, x, FREQUENCY, 3e-6, 2)
    assert amplitude == pytest.approx(0.15, rel=1e-3)


def test_window_outside_run_fails():
    t, x = samples(stop=2e-6)
    with pytest.raises(tone.ToneError):
        tone.fit(t, x, FREQUENCY, 1.5e-6, 1)


def test_empty_input_fails():
    with pytest.raises(tone.ToneError):
        tone.fit([], [], FREQUENCY, 0, 1)


# ---------------------------------------------------------------- distortion
def test_thd_of_known_harmonic():
    t, x = samples(amplitude=0.3, harmonic=0.003)
    assert tone.thd_db(t, x, FREQUENCY, 2e-6) == pytest.approx(-40.0, abs=0.05)


def test_thd_of_halved_harmonic():
    t, x = samples(amplitude=0.3, harmonic=0.0015)
    assert tone.thd_db(t, x, FREQUENCY, 2e-6) == pytest.approx(-46.02, abs=0.05)


# ---------------------------------------------------------------- settling
# A window that holds a few tens of ns of the disturbance near a zero crossing
# still fits within tolerance, so the answer lies just below one period after it.
def test_settle_time_of_a_phase_flip():
    t = np.arange(0, 12e-6, 2e-9)
    phase = np.where(t < 3e-6, np.pi, 0.0)
    x = 0.3 * np.sin(2 * np.pi * FREQUENCY * t - phase)
    settled = tone.settle_time(t, x, FREQUENCY, 1e-6, 9.5e-6, 10e-9)
    assert settled == pytest.approx(4e-6, abs=0.1e-6)


def test_settle_time_of_a_late_tone():
    t = np.arange(0, 12e-6, 2e-9)
    amplitude = np.where(t < 5e-6, 0.0, 0.3)
    x = amplitude * np.sin(2 * np.pi * FREQUENCY * t)
    settled = tone.settle_time(t, x, FREQUENCY, 1e-6, 9.5e-6, 10e-9)
    assert settled == pytest.approx(6e-6, abs=0.1e-6)


def test_unsettled_tone_fails():
    t = np.arange(0, 12e-6, 2e-9)
    x = 0.3 * np.sin(2 * np.pi * FREQUENCY * t) * np.exp(-t / 2e-6)
    with pytest.raises(tone.ToneError):
        tone.settle_time(t, x, FREQUENCY, 1e-6, 9.5e-6, 10e-9)


def test_rising_and_falling_crossings():
    t = np.linspace(0, 4, 401)
    x = np.where(t < 1, 0.0, np.where(t < 3, 1.0, 0.0))
    assert tone.crossing(t, x, 0.5) == pytest.approx(0.995, abs=0.01)
    assert tone.crossing(t, x, 0.5, rising=False) == pytest.approx(2.995, abs=0.01)
    with pytest.raises(tone.ToneError):
        tone.crossing(t, x, 0.5, after=3.5)


# ---------------------------------------------------------------- trim steps
CASES = Path(__file__).parent / "cases" / "trim_step"
CHANGE = 3.25e-6
STEADY = 10e-6


def stepped(size, tau=0.2e-6, lag_after=2.3, stop=12.5e-6, step=2e-9):
    """OUT-like tone whose phase moves at CHANGE, a positive peak of the input,
    with a DC step of 'size' that decays from there."""
    t = np.arange(0, stop, step)
    after = t >= CHANGE
    lag = np.where(after, 90.0 + lag_after, 90.0)
    x = 2.55 + 0.29 * np.sin(2 * np.pi * FREQUENCY * t - np.radians(lag))
    x[after] += size * np.exp(-(t[after] - CHANGE) / tau)
    return t, x


def test_jump_down_and_up():
    t, x = stepped(-0.55)
    assert tone.jump(t, x, FREQUENCY, CHANGE, STEADY) == pytest.approx(-0.55, abs=0.005)
    t, x = stepped(0.30, lag_after=-2.3)
    assert tone.jump(t, x, FREQUENCY, CHANGE, STEADY) == pytest.approx(0.30, abs=0.005)


def test_jump_takes_the_larger_deviation_in_either_order():
    for first, second in ((-0.55, 0.30), (0.30, -0.55)):
        t, x = stepped(first, tau=0.1e-6)
        later = t >= CHANGE + 2e-6
        x[later] += second * np.exp(-(t[later] - CHANGE - 2e-6) / 0.1e-6)
        assert tone.jump(t, x, FREQUENCY, CHANGE, STEADY) == pytest.approx(-0.55, abs=0.005)


def disturbance(t, length, amplitude, lag, lag_after):
    """What turns the settled tone into another one for 'length' after CHANGE."""
    inside = (t >= CHANGE) & (t < CHANGE + length)
    angle = 2 * np.pi * FREQUENCY * t[inside]
    extra = np.zeros_like(t)
    extra[inside] = amplitude * np.sin(angle - np.radians(lag)) - 0.29 * np.sin(angle - np.radians(lag_after))
    return extra


# The disturbed tone ends 1.5 us or 0.8 us after the change, and the answer
# is one fit window later. At the change the disturbed tone adds -98 mV to
# the step down and 6 mV to the step up.
def test_settling_after_a_step_down():
    t, x = stepped(-0.55, tau=0.1e-6)
    x += disturbance(t, 1.5e-6, 0.29, 112.3, 92.3)
    size, settled = tone.step_response(t, x, FREQUENCY, CHANGE, STEADY, 5e-9)
    assert settled - CHANGE == pytest.approx(2.5e-6, abs=0.1e-6)
    assert size == pytest.approx(-0.648, abs=0.005)


def test_settling_after_a_step_up():
    t, x = stepped(0.30, tau=0.1e-6, lag_after=-2.3)
    x += disturbance(t, 0.8e-6, 0.45, 87.7, 87.7)
    size, settled = tone.step_response(t, x, FREQUENCY, CHANGE, STEADY, 5e-9)
    assert settled - CHANGE == pytest.approx(1.8e-6, abs=0.1e-6)
    assert size == pytest.approx(0.306, abs=0.005)


def test_jump_of_a_cut_run_fails():
    table = waves.read_table(CASES / "cut.txt")
    with pytest.raises(tone.ToneError):
        tone.jump(table["time"], table["v(out)"], FREQUENCY, CHANGE, STEADY)


def test_garbled_step_table_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "garbled.txt")


def test_jump_of_bad_samples_fails():
    t, x = stepped(-0.55)
    x[2000] = np.nan
    with pytest.raises(tone.ToneError):
        tone.jump(t, x, FREQUENCY, CHANGE, STEADY)
    t, x = stepped(-0.55)
    with pytest.raises(tone.ToneError):
        tone.jump(t, x, FREQUENCY, STEADY + 1e-6, STEADY)
