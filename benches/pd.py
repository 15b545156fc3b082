#!/usr/bin/env python3
# ============================================================================
# pd.py    power-down current before and after an active spell
# ============================================================================
import sys
from pathlib import Path

from measure import decks, spice, stages, tone, waves

EN_RISE = 4.02e-6
EN_FALL = 6.02e-6
ACTIVE_FROM = 4e-6
ACTIVE_TO = 7e-6
CLOCK_STOP = 12e-6
STOP = 16e-6
# Asleep, no node of the sequencer toggles, so the step may be longer. At tt
# a 0.5 ns step gave 5.93 nA in power-down and a clock share of 0.51 nA,
# against 5.65 and 0.08 nA at 5 ns, in 5.2 against 3.2 minutes.
STEP_ASLEEP = "5n"
STEP_AWAKE = "0.5n"

# windows of whole clock periods, in the time of the whole run
WINDOWS = {"cold": (2e-6, 4e-6), "warm": (10e-6, 12e-6), "stopped": (14e-6, 16e-6)}

SUPPLIES = {"avdd": "i(v.xbench.vavdd)", "dvdd": "i(v.xbench.vdvdd)", "iref": "i(viref)"}


def staged(prefix, folder, name, params, stop, limit, state=None):
    """One stage of the run with the IREF ammeter, carrying in the state given."""
    deck = prefix + decks.fixture(ammeter=True, **params)
    if state:
        deck += stages.ic_lines(stages.carried(stages.read_state(folder / state)))
    deck += decks.transient(stop, limit, ["v(ready)"] + list(SUPPLIES.values()),
                            table=f"{name}.txt", state=f"{name}.ic")
    stages.run(deck, folder, name, waves_only=True)
    return waves.read_table(folder / f"{name}.txt")


def drawn_ua(tables, window):
    """Mean current into AVDD, DVDD and IREF over a window of the whole run,
    from the stage that holds it."""
    for offset, table in tables:
        t = waves.column(table, "time") + offset
        if t[0] <= window[0] and window[1] <= t[-1]:
            # supplies deliver negative branch current, the IREF ammeter positive
            return {name: (1 if name == "iref" else -1) * 1e6 * waves.mean(t, waves.column(table, vector), *window)
                    for name, vector in SUPPLIES.items()}
    raise waves.WaveError(f"no stage holds the window {window}")


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    dvdd = float(settings["dvdd"])
    prefix = decks.preamble(spice.header_at(settings["header"]), settings["netlist"])

    # supplies up with EN low, CLK running
    cold = staged(prefix, folder, "cold", dict(en_rise="1"), ACTIVE_FROM, STEP_ASLEEP)

    # EN high until READY, then low again
    awake = staged(prefix, folder, "awake",
                   decks.continued(ACTIVE_FROM, en_rise=f"{EN_RISE - ACTIVE_FROM:g}",
                                   en_fall=f"{EN_FALL - ACTIVE_FROM:g}"),
                   ACTIVE_TO - ACTIVE_FROM, STEP_AWAKE, state="cold.ic")

    # power-down with CLK running, then stopped
    pulses = round((CLOCK_STOP - ACTIVE_TO) / decks.CLOCK_PERIOD)
    warm = staged(prefix, folder, "warm",
                  decks.continued(ACTIVE_TO, en_rise="1", clk_pulses=pulses),
                  STOP - ACTIVE_TO, STEP_ASLEEP, state="awake.ic")

    tables = [(0.0, cold), (ACTIVE_FROM, awake), (ACTIVE_TO, warm)]
    t = waves.column(awake, "time") + ACTIVE_FROM
    ready = tone.crossing(t, waves.column(awake, "v(ready)"), dvdd / 2, after=EN_RISE)
    print(f"ready_us = {(ready - EN_RISE) * 1e6:.4f}")

    total = {}
    for window_name, window in WINDOWS.items():
        currents = drawn_ua(tables, window)
        total[window_name] = sum(currents.values())
        for supply, value in currents.items():
            print(f"i{supply}_{window_name}_ua = {value:.6g}")
        print(f"ipd_{window_name}_ua = {total[window_name]:.6g}")
    print(f"clock_share_ua = {total['warm'] - total['stopped']:.6g}")
    print(f"ipd_ua = {max(total['cold'], total['warm']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, stages.StageError, tone.ToneError, waves.WaveError, OSError) as err:
        sys.exit(f"pd: {err}")
