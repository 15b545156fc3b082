#!/usr/bin/env python3
# ============================================================================
# iref_open.py    whole macro waking with the IREF pin open
# ============================================================================
import sys
from pathlib import Path

from measure import decks, spice, stages, tone, waves

POWER_UP = 1.5e-6
EN_RISE = 0.02e-6
READY_BY = 1.75e-6
MACRO_UNTIL = 2.5e-6
HELD_FOR = 4e-6
STEP_COUNTING = "0.5n"
STEP_AFTER_READY = "2n"

# eight CLK periods at the end of the macro stage, after the clock gate closed
DVDD_PERIODS = 8
# two tone periods at the end of the held stage
LATE_PERIODS = 2

SUPPLIES = ["i(v.xbench.vavdd)", "i(v.xbench.vdvdd)"]


def fixture(**params):
    """The bench fixture with nothing on the IREF pin. The bench's IREF
    mirror works into 10 kOhm of its own."""
    words = " ".join(f"{key}={value}" for key, value in params.items())
    return (f"\n* bench fixture, IREF open\nxbench in out en ready irefo iref bench_apf {words}\n"
            "rmirror irefo 0 10k\n")


def power_up(prefix, folder):
    """The whole macro while the supplies ramp, EN low and CLK stopped."""
    deck = prefix + fixture(en_rise="1", clk_pulses=1, clk_start="1")
    deck += decks.transient(POWER_UP, "10n", ["v(out)"], state="power_up.ic")
    stages.run(deck, folder, "power_up", waves_only=True)
    return stages.read_state(folder / "power_up.ic")


def wake(prefix, folder, state):
    """The whole macro from the powered state: CLK starts, EN rises and the
    sequencer counts until READY and closes its clock gate."""
    deck = prefix + fixture(avdd_end=0, dvdd_end=0, en_rise=f"{EN_RISE:g}")
    deck += stages.ic_lines(stages.carried(state))
    deck += decks.transient(MACRO_UNTIL, STEP_COUNTING, ["v(en)", "v(ready)"] + SUPPLIES, table="wake.txt",
                            state="wake.ic")
    stages.run(deck, folder, "wake", waves_only=True)
    return waves.read_table(folder / "wake.txt"), stages.read_state(folder / "wake.ic")


def held(prefix, folder, state):
    """The analog part after READY with the sequencer's outputs held."""
    params = decks.continued(MACRO_UNTIL, active=1, sequencer=0, clk_pulses=1)
    deck = prefix + fixture(**params)
    deck += stages.ic_lines(stages.carried(state, stages.macro_to_analog))
    deck += decks.transient(HELD_FOR, STEP_AFTER_READY, ["v(out)", "v(xbench.vcm)", "v(iref)"] + SUPPLIES,
                            table="held.txt")
    stages.run(deck, folder, "held", waves_only=True)
    return waves.read_table(folder / "held.txt")


def mean(table, vector, periods, period):
    t = waves.column(table, "time")
    return waves.mean(t, waves.column(table, vector), t[-1] - periods * period, t[-1])


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    dvdd = float(settings["dvdd"])
    prefix = decks.preamble(spice.header_at(settings["header"]), settings["netlist"])

    powered = power_up(prefix, folder)
    woken, state = wake(prefix, folder, powered)
    t = waves.column(woken, "time")
    enable = tone.crossing(t, waves.column(woken, "v(en)"), dvdd / 2)
    ready = tone.crossing(t, waves.column(woken, "v(ready)"), dvdd / 2, after=enable)
    if ready > MACRO_UNTIL - DVDD_PERIODS * decks.CLOCK_PERIOD:
        raise tone.ToneError(f"READY at {ready * 1e6:.3f} us leaves no window after it")
    stages.check_held(state, dvdd)
    late = held(prefix, folder, state)

    # supplies deliver negative branch current
    idvdd = -mean(woken, "i(v.xbench.vdvdd)", DVDD_PERIODS, decks.CLOCK_PERIOD)
    iavdd = -mean(late, "i(v.xbench.vavdd)", LATE_PERIODS, 1 / decks.TONE_HZ)
    print(f"ready_us = {(ready - enable) * 1e6:.4f}")
    print(f"iavdd_ua = {iavdd * 1e6:.4f}")
    print(f"idvdd_ua = {idvdd * 1e6:.6f}")
    print(f"out_v = {mean(late, 'v(out)', LATE_PERIODS, 1 / decks.TONE_HZ):.4f}")
    print(f"vcm_v = {mean(late, 'v(xbench.vcm)', LATE_PERIODS, 1 / decks.TONE_HZ):.4f}")
    print(f"iref_v = {mean(late, 'v(iref)', LATE_PERIODS, 1 / decks.TONE_HZ):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, stages.StageError, tone.ToneError, waves.WaveError, OSError) as err:
        sys.exit(f"iref_open: {err}")
