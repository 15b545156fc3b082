# ============================================================================
# waves.py    reader for ngspice wrdata tables
# ============================================================================
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    try:
        data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise WaveError(f"{path}: unparsed row ({err})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite value")

    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveError(f"no column {name}; have {', '.join(table)}") from None


def mean(t, x, start, stop):
    """Time average of a sampled waveform from start to stop, trapezoid rule
    over the samples with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.shape != x.shape or t.size < 2:
        raise WaveError("time and signal differ in length or are empty")
    if np.any(np.diff(t) < 0):
        raise WaveError("time is not monotonic")
    if not t[0] <= start < stop <= t[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, x)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))
