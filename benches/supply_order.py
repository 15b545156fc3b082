#!/usr/bin/env python3
# ============================================================================
# supply_order.py    supplies up in either order, then a wake
# ============================================================================
import argparse
import sys
from pathlib import Path

from measure import decks, spice, stages, tone, waves

RAMP = 1e-6
LATE = 6e-6
ABSENT_WINDOW = (3e-6, 6e-6)
POWERED = 8e-6
EN_RISE = 0.52e-6
READY_BY = 1.75e-6

SUPPLIES = ["i(v.xbench.vavdd)", "i(v.xbench.vdvdd)"]


def ramps(order):
    """Fixture supply times: the first supply ramps at once, the other late."""
    first, second = ("avdd", "dvdd") if order == "avdd_first" else ("dvdd", "avdd")
    return {f"{first}_start": 0, f"{first}_end": f"{RAMP:g}",
            f"{second}_start": f"{LATE:g}", f"{second}_end": f"{LATE + RAMP:g}"}


def power_up(prefix, folder, order, stop):
    """The whole macro with EN low, CLK and the tone stopped while the
    supplies come up, as in a sleep. A 10 ns step stopped on 'timestep too
    small' as DVDD came up late, at tt with the tone running and at slow on
    the bench's IREF mirror once the buffer was extracted, so the step is
    held to 2 ns."""
    deck = prefix + decks.fixture(en_rise="1", clk_pulses=1, clk_start="1", tone_peak=0, **ramps(order))
    deck += decks.transient(stop, "2n", ["v(en)"] + SUPPLIES, table="supplies.txt", state="supplies.ic")
    stages.run(deck, folder, "supplies", waves_only=True)
    return waves.read_table(folder / "supplies.txt")


def drawn_ua(table, vector, window):
    """Mean current drawn from a supply over a window, in uA."""
    t = waves.column(table, "time")
    return -1e6 * waves.mean(t, waves.column(table, vector), *window)


def wake(prefix, folder):
    """The whole macro from the powered state: CLK starts, EN rises and the
    sequencer counts until READY."""
    state = stages.read_state(folder / "supplies.ic")
    deck = prefix + decks.fixture(avdd_end=0, dvdd_end=0, en_rise=f"{EN_RISE:g}")
    deck += stages.ic_lines(stages.carried(state))
    deck += decks.transient(EN_RISE + READY_BY, "0.5n", ["v(en)", "v(ready)"], table="wake.txt")
    stages.run(deck, folder, "wake", waves_only=True)
    return waves.read_table(folder / "wake.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="supplies in either order, then a wake")
    parser.add_argument("--order", choices=("avdd_first", "dvdd_first"), default="avdd_first")
    parser.add_argument("--absent-only", action="store_true",
                        help="stop once the second supply has stayed absent, with no wake")
    args = parser.parse_args(argv)

    settings = spice.corner()
    folder = Path(settings["dir"])
    dvdd = float(settings["dvdd"])
    prefix = decks.preamble(spice.header_at(settings["header"]), settings["netlist"])

    table = power_up(prefix, folder, args.order, ABSENT_WINDOW[1] if args.absent_only else POWERED)
    print(f"iavdd_ua = {drawn_ua(table, 'i(v.xbench.vavdd)', ABSENT_WINDOW):.6g}")
    print(f"idvdd_ua = {drawn_ua(table, 'i(v.xbench.vdvdd)', ABSENT_WINDOW):.6g}")
    if args.absent_only:
        return

    woken = wake(prefix, folder)
    t = waves.column(woken, "time")
    enable = tone.crossing(t, waves.column(woken, "v(en)"), dvdd / 2, after=EN_RISE / 2)
    ready = tone.crossing(t, waves.column(woken, "v(ready)"), dvdd / 2, after=enable)
    print(f"ready_us = {(ready - enable) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, stages.StageError, tone.ToneError, waves.WaveError, OSError) as err:
        sys.exit(f"supply_order: {err}")
