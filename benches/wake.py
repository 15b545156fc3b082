#!/usr/bin/env python3
# ============================================================================
# wake.py    wake-up after a long power-down, in three stages
# ============================================================================
import sys
from pathlib import Path

import numpy as np

from measure import decks, spice, stages, tone, waves

SLEEP = 100e-3
EN_FALL = 6.02e-6
EN_RISE = 1.02e-6
READY_BY = 1.75e-6
SETTLED_BY = 9e-6
STEADY_FROM = 6e-6
WINDOW_STEP = 5e-9
STEP_AFTER_READY = "2n"

# nodes of the analog part reported at the end of the sleep
SLEEP_NODES = {"vcm": "xbench.vcm", "in": "in", "xn": "xbench.xana.xn", "cap": "xbench.xana.cap",
               "cnode": "xbench.xana.cnode"}


def sleep(prefix, folder):
    """Active spell and 100 ms of power-down on the analog part with the
    sequencer's timing, CLK and the tone stopped once EN has fallen."""
    stop = EN_FALL + SLEEP - EN_RISE
    deck = prefix + decks.fixture(en_rise="2.02u", en_fall=f"{EN_FALL:g}", clk_pulses=96,
                                  tone_stop="6u", sequencer=0)
    deck += decks.transient(stop, "50u", ["v(en)"], state="sleep.ic", step="10n")
    stages.run(deck, folder, "sleep", waves_only=True)
    return stages.read_state(folder / "sleep.ic")


def wake(prefix, folder, state):
    """The whole macro from the sleep's node voltages: CLK and the tone start,
    EN rises, and the sequencer counts until READY."""
    deck = prefix + decks.fixture(avdd_end=0, dvdd_end=0, en_rise=f"{EN_RISE:g}")
    deck += stages.ic_lines(stages.carried(state, stages.analog_to_macro))
    deck += decks.transient(EN_RISE + READY_BY, "0.5n", ["v(en)", "v(ready)", "v(out)"],
                            table="wake.txt", state="wake.ic")
    stages.run(deck, folder, "wake", waves_only=True)
    return waves.read_table(folder / "wake.txt"), stages.read_state(folder / "wake.ic")


def settle(prefix, folder, state):
    """The analog part after READY, with the sequencer's outputs held, because
    the closed clock gate leaves every node of the sequencer static."""
    start = EN_RISE + READY_BY
    params = decks.continued(start, active=1, sequencer=0, clk_pulses=1)
    deck = prefix + decks.fixture(**params)
    deck += stages.ic_lines(stages.carried(state, stages.macro_to_analog))
    deck += decks.transient(EN_RISE + SETTLED_BY - start, STEP_AFTER_READY, ["v(out)"], table="settle.txt")
    stages.run(deck, folder, "settle", waves_only=True)
    table = waves.read_table(folder / "settle.txt")
    return waves.column(table, "time") + start, waves.column(table, "v(out)")


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    dvdd = float(settings["dvdd"])
    prefix = decks.preamble(spice.header_at(settings["header"]), settings["netlist"])

    asleep = sleep(prefix, folder)
    woken, state = wake(prefix, folder, asleep)
    t_wake = waves.column(woken, "time")
    enable = tone.crossing(t_wake, waves.column(woken, "v(en)"), dvdd / 2, after=EN_RISE / 2)
    ready = tone.crossing(t_wake, waves.column(woken, "v(ready)"), dvdd / 2, after=enable)
    stages.check_held(state, dvdd)
    t_settle, out_settle = settle(prefix, folder, state)

    keep = t_wake < t_settle[0]
    t = np.concatenate([t_wake[keep], t_settle])
    out = np.concatenate([waves.column(woken, "v(out)")[keep], out_settle])
    settled = tone.settle_time(t, out, decks.TONE_HZ, ready, enable + STEADY_FROM, WINDOW_STEP)

    for name, node in SLEEP_NODES.items():
        print(f"sleep_{name}_v = {stages.need(asleep, node):.4f}")
    print(f"ready_us = {(ready - enable) * 1e6:.4f}")
    print(f"twake_us = {(settled - enable) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, stages.StageError, tone.ToneError, waves.WaveError, OSError) as err:
        sys.exit(f"wake: {err}")
