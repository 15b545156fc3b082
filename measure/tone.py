# ============================================================================
# tone.py    sine fits, phase lag, distortion and settling
# ============================================================================
import numpy as np

POINTS_PER_PERIOD = 200


class ToneError(ValueError):
    pass


# ---------------------------------------------------------------- resampling
def _window(t, x, start, periods, frequency):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise ToneError("time and signal differ in length or are empty")
    if np.any(np.diff(t) < 0):
        raise ToneError("time is not monotonic")

    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ToneError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    count = int(round(periods * POINTS_PER_PERIOD))
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * frequency)
    return grid, np.interp(grid, t, x)


# ---------------------------------------------------------------- fits
def harmonics(t, x, frequency, start, periods=1, count=1):
    """Amplitudes and phases (rad, cosine reference at t = 0) of harmonics 1..count."""
    grid, samples = _window(t, x, start, periods, frequency)
    columns = [np.ones_like(grid)]
    for order in range(1, count + 1):
        columns.append(np.cos(2 * np.pi * order * frequency * grid))
        columns.append(np.sin(2 * np.pi * order * frequency * grid))
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)

    cosine = coefficients[1::2]
    sine = coefficients[2::2]
    amplitude = np.hypot(cosine, sine)
    phase = np.arctan2(-sine, cosine)
    return amplitude, phase


def fit(t, x, frequency, start, periods=1):
    amplitude, phase = harmonics(t, x, frequency, start, periods, 1)
    return amplitude[0], phase[0]


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def lag_deg(t, vin, vout, frequency, start, periods=2):
    """Phase lag of vout behind vin, in degrees within (-180, 180]."""
    _, phase_in = fit(t, vin, frequency, start, periods)
    _, phase_out = fit(t, vout, frequency, start, periods)
    lag = wrap_deg(np.degrees(phase_in - phase_out))
    return 180.0 if lag == -180.0 else lag


def thd_db(t, x, frequency, start, periods=4, count=9):
    amplitude, _ = harmonics(t, x, frequency, start, periods, count)
    if amplitude[0] <= 0:
        raise ToneError("no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0])


# ---------------------------------------------------------------- settling
def settle_time(t, x, frequency, start, steady_start, step, gain_db=0.2, phase_deg=3.0):
    """End of the first one-period window, starting at or after start, from which every
    later window stays within gain_db and phase_deg of the fit over the last two periods."""
    amplitude_ss, phase_ss = fit(t, x, frequency, steady_start, 2)
    if amplitude_ss <= 0:
        raise ToneError("no steady tone")

    period = 1.0 / frequency
    starts = np.arange(start, steady_start - period + step / 2, step)
    if starts.size == 0:
        raise ToneError("no window between start and the steady fit")

    inside = []
    for window in starts:
        amplitude, phase = fit(t, x, frequency, window, 1)
        if amplitude <= 0:
            inside.append(False)
            continue
        gain = abs(20 * np.log10(amplitude / amplitude_ss))
        shift = abs(wrap_deg(np.degrees(phase - phase_ss)))
        inside.append(gain <= gain_db and shift <= phase_deg)

    inside = np.array(inside)
    if not inside[-1]:
        raise ToneError("the tone does not settle before the steady fit")
    outside = np.nonzero(~inside)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return starts[first] + period


def crossing(t, x, level, after=0.0, rising=True):
    """First time after 'after' that x crosses level in the given direction."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    above = x >= level if rising else x <= level
    candidates = np.nonzero((~above[:-1]) & above[1:] & (t[1:] > after))[0]
    if candidates.size == 0:
        raise ToneError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    index = candidates[0]
    fraction = (level - x[index]) / (x[index + 1] - x[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# ---------------------------------------------------------------- steps
def jump(t, x, frequency, change, steady_start, periods=2):
    """Deviation of x from its steady tone (DC and fundamental fitted over
    periods from steady_start and taken back in time) with the largest
    magnitude between change and steady_start, with its sign."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    grid, samples = _window(t, x, steady_start, periods, frequency)
    if not np.all(np.isfinite(x)):
        raise ToneError("non-finite sample")
    if not t[0] <= change < steady_start:
        raise ToneError(f"change at {change:.4g} s lies outside the run or after the steady fit")

    def basis(times):
        angle = 2 * np.pi * frequency * times
        return np.column_stack([np.ones_like(times), np.cos(angle), np.sin(angle)])

    coefficients, *_ = np.linalg.lstsq(basis(grid), samples, rcond=None)
    inside = (t >= change) & (t < steady_start)
    deviation = x[inside] - basis(t[inside]) @ coefficients
    return float(deviation[np.argmax(np.abs(deviation))])


def step_response(t, x, frequency, change, steady_start, step, periods=2):
    """Jump of x at a change and the time at which its tone has settled
    (settle_time from the change), both against the tone from steady_start."""
    size = jump(t, x, frequency, change, steady_start, periods)
    return size, settle_time(t, x, frequency, change, steady_start, step)
