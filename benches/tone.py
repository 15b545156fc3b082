#!/usr/bin/env python3
# ============================================================================
# tone.py    whole macro with the sequencer, lag of the OUT tone
# ============================================================================
import sys
from pathlib import Path

import numpy as np

from measure import decks, plot, search, spice, stages, tone, trim, waves

POWER_UP = 1.5e-6
EN_RISE = 0.02e-6
READY_BY = 1.75e-6
FIT_AFTER_EN = 7e-6
FIT_PERIODS = 2
STEP_COUNTING = "0.5n"
STEP_AFTER_READY = "2n"


def say(text):
    """A progress line, which make sim passes on as the run goes."""
    print(text, file=sys.stderr, flush=True)


def power_up(prefix, folder, code):
    """The whole macro while the supplies ramp, EN low and CLK stopped."""
    deck = prefix + decks.fixture(en_rise="1", clk_pulses=1, clk_start="1", **decks.trim_bits(code))
    deck += decks.transient(POWER_UP, "10n", ["v(out)"], state="power_up.ic")
    stages.run(deck, folder, "power_up", waves_only=True)
    return stages.read_state(folder / "power_up.ic")


def wake(prefix, folder, code, state):
    """The whole macro from the powered state: CLK starts, EN rises and the
    sequencer counts until READY."""
    stop = EN_RISE + READY_BY
    deck = prefix + decks.fixture(avdd_end=0, dvdd_end=0, en_rise=f"{EN_RISE:g}", **decks.trim_bits(code))
    deck += stages.ic_lines(stages.carried(state))
    deck += decks.transient(stop, STEP_COUNTING, ["v(en)", "v(in)", "v(out)", "v(ready)"], table="wake.txt",
                            state="wake.ic")
    stages.run(deck, folder, "wake", waves_only=True)
    return waves.read_table(folder / "wake.txt"), stages.read_state(folder / "wake.ic")


def settle(prefix, folder, code, state):
    """The analog part after READY with the sequencer's outputs held, because
    the closed clock gate leaves every node of the sequencer static."""
    start = EN_RISE + READY_BY
    params = decks.continued(start, active=1, sequencer=0, clk_pulses=1, **decks.trim_bits(code))
    deck = prefix + decks.fixture(**params)
    deck += stages.ic_lines(stages.carried(state, stages.macro_to_analog))
    stop = EN_RISE + FIT_AFTER_EN + FIT_PERIODS / decks.TONE_HZ
    deck += decks.transient(stop - start, STEP_AFTER_READY, ["v(in)", "v(out)"], table="settle.txt")
    stages.run(deck, folder, "settle", waves_only=True)
    return waves.read_table(folder / "settle.txt"), start


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    dvdd = float(settings["dvdd"])

    say(f"tone: trim search at 27 C and 3.3 V, {settings['corner']} process")
    phases = search.search(settings)
    code = trim.nearest_code(phases)
    say(f"tone: code {code}, {phases[code]:.2f} deg in the search")

    prefix = decks.preamble(spice.header_at(settings["header"]), settings["netlist"])
    say(f"tone: supplies up at {settings['corner']}, EN low")
    powered = power_up(prefix, folder, code)
    say(f"tone: CLK starts and EN rises, {STEP_COUNTING} step until READY")
    woken, state = wake(prefix, folder, code, powered)
    stages.check_held(state, dvdd)
    say(f"tone: READY, analog part with the sequencer's outputs held, {STEP_AFTER_READY} step")
    settled, start = settle(prefix, folder, code, state)

    t_wake = waves.column(woken, "time")
    t_settle = waves.column(settled, "time") + start
    keep = t_wake < t_settle[0]
    t = np.concatenate([t_wake[keep], t_settle])
    vin, vout = (np.concatenate([waves.column(woken, name)[keep], waves.column(settled, name)])
                 for name in ("v(in)", "v(out)"))
    # READY holds its level after the handover
    ready_wave = waves.column(woken, "v(ready)")
    ready_all = np.concatenate([ready_wave[keep], np.full(t_settle.size, ready_wave[-1])])

    enable = tone.crossing(t_wake, waves.column(woken, "v(en)"), dvdd / 2)
    ready_at = tone.crossing(t_wake, ready_wave, dvdd / 2, after=enable)
    fit_start = EN_RISE + FIT_AFTER_EN
    lag = tone.lag_deg(t, vin, vout, decks.TONE_HZ, fit_start, FIT_PERIODS)
    in_peak, _ = tone.fit(t, vin, decks.TONE_HZ, fit_start, FIT_PERIODS)
    out_peak, _ = tone.fit(t, vout, decks.TONE_HZ, fit_start, FIT_PERIODS)

    title = f"apf at {settings['corner']}, code {code}: lag {lag:.2f} deg, OUT/IN {out_peak / in_peak:.3f}"
    picture = plot.tone_plot(folder / "tone.png", t, vin, vout, ready_all, enable,
                             (fit_start, fit_start + FIT_PERIODS / decks.TONE_HZ), title)
    say(f"tone: plot in {picture.resolve()}")

    print(f"code = {code}")
    print(f"ready_us = {(ready_at - enable) * 1e6:.4f}")
    print(f"in_peak_v = {in_peak:.4f}")
    print(f"out_peak_v = {out_peak:.4f}")
    print(f"out_in_ratio = {out_peak / in_peak:.4f}")
    print(f"lag_deg = {lag:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, stages.StageError, tone.ToneError, waves.WaveError, plot.PlotError,
            ValueError) as err:
        sys.exit(f"tone: {err}")
