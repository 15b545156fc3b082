#!/usr/bin/env python3
# ============================================================================
# trim_step.py    trim code changed while the macro is active
# ============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from measure import decks, spice, stages, tone, waves

CHANGES = [(3, 4), (4, 3), (0, 7), (7, 0)]
STEP = "2n"
STEADY_PERIODS = 2
WINDOW_STEP = 5e-9

# The wake stage ends on a whole tone period, so the held stage starts the
# tone at phase 0 and the change falls on a positive peak of the source.
# From the operating point the tone starts with the held stage, so the
# change comes a wake's length later.
WAKE_UNTIL = 5e-6
CHANGE_AT = 3.25e-6
SETTLED_BY = 6e-6

PLATE = "v(xbench.xana.xtrim.b{bit})"


def wake(prefix, folder, name, code):
    """The analog part with the sequencer's timing from the supplies' ramp
    until after READY, so that every off unit's bottom plate has followed
    CNODE up as in a wake of the macro."""
    deck = prefix + decks.fixture(sequencer=0, **decks.trim_bits(code))
    deck += decks.transient(WAKE_UNTIL, STEP, ["v(out)"], state=f"{name}_wake.ic")
    stages.run(deck, folder, f"{name}_wake", waves_only=True)
    return stages.read_state(folder / f"{name}_wake.ic")


def change(prefix, folder, name, before, after, state, at):
    """The analog part with the sequencer's outputs held, the code moving
    from before to after at 'at'."""
    params = dict(active=1, sequencer=0, clk_pulses=1, trim_change=f"{at:g}", **decks.trim_bits(before))
    params.update({f"{bit}_after": value for bit, value in decks.trim_bits(after).items()})
    if state is None:
        deck = prefix + decks.fixture(avdd_end=0, dvdd_end=0, **params)
    else:
        deck = prefix + decks.fixture(**decks.continued(WAKE_UNTIL, **params))
        deck += stages.ic_lines(stages.carried(state))
    saves = ["v(in)", "v(out)"] + [PLATE.format(bit=bit) for bit in range(3)]
    deck += decks.transient(at + SETTLED_BY, STEP, saves, table=f"{name}.txt")
    stages.run(deck, folder, name, waves_only=True)
    return waves.read_table(folder / f"{name}.txt")


def switched_on(before, after):
    return [bit for bit in range(3) if (after >> bit) & 1 and not (before >> bit) & 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code changed while the macro is active")
    parser.add_argument("--start", choices=("wake", "op"), default="wake",
                        help="after a wake of the analog part, or from the operating point")
    args = parser.parse_args(argv)

    settings = spice.corner()
    folder = Path(settings["dir"])
    prefix = decks.preamble(spice.header_at(settings["header"]), settings["netlist"])

    at = CHANGE_AT if args.start == "wake" else WAKE_UNTIL + CHANGE_AT
    period = 1 / decks.TONE_HZ
    for before, after in CHANGES:
        name = f"{before}_to_{after}"
        state = wake(prefix, folder, name, before) if args.start == "wake" else None
        table = change(prefix, folder, name, before, after, state, at)
        t = waves.column(table, "time")
        out = waves.column(table, "v(out)")

        # the tone must have settled before the change
        tone.settle_time(t, out, decks.TONE_HZ, 0.0, at - STEADY_PERIODS * period, WINDOW_STEP)

        steady = at + SETTLED_BY - STEADY_PERIODS * period
        size, settled = tone.step_response(t, out, decks.TONE_HZ, at, steady, WINDOW_STEP)
        print(f"step_{name}_v = {size:.4f}")
        print(f"settle_{name}_us = {(settled - at) * 1e6:.4f}")

        # highest bottom plate of the units that the change switches on
        bits = switched_on(before, after)
        if bits:
            last = np.searchsorted(t, at) - 1
            plate = max(waves.column(table, PLATE.format(bit=bit))[last] for bit in bits)
            print(f"plate_{name}_v = {plate:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, stages.StageError, tone.ToneError, waves.WaveError, OSError) as err:
        sys.exit(f"trim_step: {err}")
