#!/usr/bin/env python3
# ============================================================================
# plot_sweeps.py    datasheet plots from the recorded sweeps
# ============================================================================
import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow", "fast")
STYLE = {"figure.dpi": 100, "font.size": 8, "axes.grid": True, "grid.alpha": 0.3}


class RecordError(ValueError):
    pass


# ---------------------------------------------------------------- records
def read_record(path):
    """Rows of a sweep record as dicts; '#' lines are its notes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 2:
        raise RecordError(f"{path}: no rows")
    reader = csv.reader(lines)
    header = next(reader)
    rows = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}: row {number} has {len(row)} fields, not {len(header)}")
        rows.append(dict(zip(header, row)))
    return rows


def numbers(rows, *names):
    """Float columns of the rows that hold a value, skipping recorded failures."""
    kept = [row for row in rows if all(row[name] != "" for name in names)]
    try:
        return [[float(row[name]) for row in kept] for name in names]
    except ValueError as err:
        raise RecordError(f"unreadable number: {err}") from None


# ---------------------------------------------------------------- plots
def frequency_plot(folder, out):
    figure, axes = plt.subplots(2, 3, figsize=(9, 4.8), sharex=True)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for column, corner in enumerate(CORNERS):
        rows = read_record(folder / f"frequency_{corner}.csv")
        for code in range(8):
            colour = colours[code % len(colours)]
            for source, style in (("transistors", "-"), ("model", "--")):
                picked = [row for row in rows if row["source"] == source and row["code"] == str(code)]
                frequency, lag, gain = numbers(picked, "frequency_hz", "lag_deg", "gain_db")
                label = f"code {code}" if source == "transistors" else None
                axes[0, column].semilogx(frequency, lag, style, color=colour, linewidth=0.8, label=label)
                axes[1, column].semilogx(frequency, gain, style, color=colour, linewidth=0.8)
        axes[0, column].set_title(f"{corner}, transistors (model dashed)")
        axes[0, column].axhline(90, color="black", linewidth=0.5)
        axes[1, column].set_xlabel("frequency (Hz)")
    axes[0, 0].set_ylabel("lag (deg)")
    axes[1, 0].set_ylabel("|OUT/IN| (dB)")
    axes[0, 2].legend(fontsize=6, loc="upper left")
    save(figure, out / "apf_frequency.png")


def noise_plot(folder, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        frequency, density = numbers(read_record(folder / f"noise_{corner}.csv"), "frequency_hz", "in_nv_rthz")
        axis.semilogx(frequency, density, linewidth=0.9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, out / "apf_noise.png")


def lag_difference(rows, code):
    """Model lag minus transistor lag at one code, at the transistors' frequencies."""
    curves = {}
    for source in ("transistors", "model"):
        picked = [row for row in rows if row["source"] == source and row["code"] == str(code)]
        frequency, lag = numbers(picked, "frequency_hz", "lag_deg")
        if len(frequency) < 2:
            raise RecordError(f"code {code}: fewer than two {source} points")
        curves[source] = (np.array(frequency), np.array(lag))
    frequency, transistors = curves["transistors"]
    model_frequency, model = curves["model"]
    if frequency[0] < model_frequency[0] or frequency[-1] > model_frequency[-1]:
        raise RecordError(f"code {code}: the model does not span the transistors' frequencies")
    return frequency, np.interp(frequency, model_frequency, model) - transistors


def agreement_plot(folder, out):
    rows = read_record(folder / "frequency_tt.csv")
    figure, axes = plt.subplots(2, 1, figsize=(5, 4.4), sharex=True)
    for code, colour in ((0, "tab:blue"), (3, "tab:orange"), (7, "tab:green")):
        for source, style in (("transistors", "-"), ("model", "--")):
            frequency, lag = numbers([row for row in rows if row["source"] == source and row["code"] == str(code)],
                                     "frequency_hz", "lag_deg")
            axes[0].semilogx(frequency, lag, style, color=colour, linewidth=0.9, label=f"{source}, code {code}")
    for code in range(8):
        frequency, difference = lag_difference(rows, code)
        axes[1].semilogx(frequency, difference, linewidth=0.8, label=f"code {code}")
    axes[0].set_ylabel("lag (deg)")
    axes[0].set_title("tt, transistors (extracted cells) and model")
    axes[0].legend(fontsize=6)
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].set_ylabel("model - transistors (deg)")
    axes[1].legend(fontsize=5, ncol=4)
    save(figure, out / "apf_model_agreement.png")


def conditions_plot(folder, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8), sharey=True)
    for corner in CORNERS:
        rows = read_record(folder / f"conditions_{corner}.csv")
        temp, lag = numbers([row for row in rows if row["vdd_v"] == "3.3"], "temp_c", "lag_deg")
        axes[0].plot(temp, lag, "o-", markersize=3, label=corner)
        vdd, lag = numbers([row for row in rows if row["temp_c"] == "27"], "vdd_v", "lag_deg")
        axes[1].plot(vdd, lag, "o-", markersize=3, label=corner)
    for axis in axes:
        axis.axhline(85, color="red", linewidth=0.6)
        axis.axhline(95, color="red", linewidth=0.6)
    axes[0].set_xlabel("temperature (C), 3.3 V")
    axes[1].set_xlabel("AVDD (V), 27 C")
    axes[0].set_ylabel("lag at 1 MHz (deg)")
    axes[0].legend(fontsize=7)
    save(figure, out / "apf_phase_conditions.png")


def thd_plot(folder, out):
    peak, thd = numbers(read_record(folder / "thd_tt.csv"), "peak_v", "thd_out_db")
    figure, axis = plt.subplots(figsize=(4, 2.8))
    axis.plot(peak, thd, "o-", markersize=3)
    axis.axhline(-46, color="red", linewidth=0.6)
    axis.set_xlabel("IN peak (V)")
    axis.set_ylabel("THD at OUT (dB)")
    axis.set_title("tt, 1 MHz")
    save(figure, out / "apf_thd.png")


def wake_plot(folder, out):
    time, enable, vin, vout, ready = numbers(read_record(folder / "wake_tt.csv"),
                                             "time_us", "en_v", "in_v", "out_v", "ready_v")
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    axes[0].plot(time, enable, linewidth=0.8, label="EN")
    axes[0].plot(time, ready, linewidth=0.8, label="READY")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="upper left")
    axes[1].plot(time, vin, linewidth=0.8, label="IN")
    axes[1].plot(time, vout, linewidth=0.8, label="OUT")
    axes[1].set_xlabel("time (us)")
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="upper left")
    axes[0].set_title("tt, wake-up with the sequencer")
    save(figure, out / "apf_wake.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------- main
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("records", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    plt.rcParams.update(STYLE)
    arguments.out.mkdir(parents=True, exist_ok=True)
    for plot in (frequency_plot, noise_plot, agreement_plot, conditions_plot, thd_plot, wake_plot):
        plot(arguments.records, arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (RecordError, KeyError) as err:
        sys.exit(f"plot_sweeps: {err}")
