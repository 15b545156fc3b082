# ============================================================================
# plot.py    picture of the wake-up and the lag of the tone
# ============================================================================
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_BYTES = 100_000
DPI = 72


class PlotError(ValueError):
    pass


def tone_plot(path, t, vin, vout, ready, enable, window, title):
    """IN, OUT and READY over the whole run, and IN and OUT about their means
    over window (start, stop), all in seconds. Returns the path."""
    t, vin, vout, ready = (np.asarray(x, dtype=float) for x in (t, vin, vout, ready))
    if t.size < 2 or not (t.shape == vin.shape == vout.shape == ready.shape):
        raise PlotError("time, IN, OUT and READY differ in length or are empty")
    start, stop = window
    inside = (t >= start) & (t <= stop)
    if not t[0] <= start < stop <= t[-1] * (1 + 1e-12) or np.count_nonzero(inside) < 2:
        raise PlotError(f"window {start:.4g} to {stop:.4g} s lies outside the run")

    figure, (waves, logic, zoom) = plt.subplots(3, 1, figsize=(7.5, 6), dpi=DPI,
                                                gridspec_kw={"height_ratios": [3, 1, 3]})
    us = t * 1e6

    # whole run
    waves.plot(us, vin, label="IN", linewidth=0.8)
    waves.plot(us, vout, label="OUT", linewidth=0.8)
    waves.set_ylabel("V")
    waves.set_title(title, fontsize=10)
    waves.legend(loc="lower right", fontsize=8)
    logic.plot(us, ready, color="tab:green", label="READY", linewidth=0.8)
    logic.set_ylabel("READY (V)")
    logic.set_xlabel("time (us)")
    for axes in (waves, logic):
        axes.axvline(enable * 1e6, color="grey", linestyle="--", linewidth=0.8)
        axes.axvspan(start * 1e6, stop * 1e6, color="grey", alpha=0.15)
        axes.set_xlim(us[0], us[-1])
    logic.text(enable * 1e6, 0.5 * np.max(ready), " EN", color="grey", fontsize=8)

    # fit window
    zoom.plot(us[inside], vin[inside] - np.mean(vin[inside]), label="IN")
    zoom.plot(us[inside], vout[inside] - np.mean(vout[inside]), label="OUT")
    zoom.axhline(0, color="grey", linewidth=0.5)
    zoom.set_xlim(start * 1e6, stop * 1e6)
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("about the mean (V)")
    zoom.legend(loc="lower right", fontsize=8)

    figure.tight_layout()
    path = Path(path)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > LIMIT_BYTES:
        raise PlotError(f"{path}: {path.stat().st_size} bytes, more than {LIMIT_BYTES}")
    return path
