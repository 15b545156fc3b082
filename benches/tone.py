#!/usr/bin/env python3
# ============================================================================
# tone.py    whole macro with the sequencer, lag of the OUT tone
# ============================================================================
import sys
from pathlib import Path

from measure import decks, plot, progress, search, spice, tone, trim, waves

STOP_US = 11
FIT_START_US = 9
FIT_PERIODS = 2
ENABLE_US = 2.02
STEP_NS = 0.5


def marks():
    """Pauses of the transient for its progress lines.

    ngspice puts a breakpoint at every pause, so each falls on the end of the
    supply ramp, on the EN edge or on a rising CLK edge (every whole us),
    where there is a breakpoint already and the time steps stay as they were."""
    found = [(1e-6, f"1 of {STOP_US} us, supplies up"), (ENABLE_US * 1e-6, f"{ENABLE_US} of {STOP_US} us, EN rises")]
    found += [(us * 1e-6, f"{us} of {STOP_US} us") for us in range(3, STOP_US)]
    return found


def main():
    settings = spice.corner()
    say = progress.report

    say(f"tone: trim search at 27 C and 3.3 V, {settings['corner']} process")
    phases = search.search(settings)
    code = trim.nearest_code(phases)
    say(f"tone: code {code}, {phases[code]:.2f} deg in the search")

    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"]) + decks.macro(code, enable_ns=round(1000 * ENABLE_US))
    # EN rises 20 ns after a CLK edge. The step is held to 0.5 ns all the
    # same, because a 1 ns step still collapsed on later CLK edges at slow.
    control = ["set num_threads=1", "set wr_vecnames", "set wr_singlescale", "save v(in) v(out) v(ready)"]
    control += progress.staged(f"tran 2n {STOP_US}u 0 {STEP_NS}n", marks())
    control += ["wrdata tone.txt v(in) v(out) v(ready)"]
    deck += "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"

    say(f"tone: transient to {STOP_US} us at {settings['corner']}, {STEP_NS} ns step, supplies ramping to 1 us")
    progress.run(deck, settings["dir"], "tone", tell=lambda text: say(f"tone: {text}"))
    table = waves.read_table(Path(settings["dir"]) / "tone.txt")
    t = waves.column(table, "time")
    vin, vout, ready = (waves.column(table, name) for name in ("v(in)", "v(out)", "v(ready)"))

    start = FIT_START_US * 1e-6
    ready_at = tone.crossing(t, ready, float(settings["dvdd"]) / 2)
    if ready_at > start:
        raise spice.SpiceError(f"READY at {ready_at * 1e6:.3f} us, after the fit window")
    lag = tone.lag_deg(t, vin, vout, decks.TONE_HZ, start, FIT_PERIODS)
    in_peak, _ = tone.fit(t, vin, decks.TONE_HZ, start, FIT_PERIODS)
    out_peak, _ = tone.fit(t, vout, decks.TONE_HZ, start, FIT_PERIODS)
    ready_us = (ready_at - ENABLE_US * 1e-6) * 1e6

    title = f"apf at {settings['corner']}, code {code}: lag {lag:.2f} deg, OUT/IN {out_peak / in_peak:.3f}"
    picture = plot.tone_plot(Path(settings["dir"]) / "tone.png", t, vin, vout, ready, ENABLE_US * 1e-6,
                             (start, start + FIT_PERIODS / decks.TONE_HZ), title)
    say(f"tone: plot in {picture.resolve()}")

    print(f"code = {code}")
    print(f"ready_us = {ready_us:.4f}")
    print(f"in_peak_v = {in_peak:.4f}")
    print(f"out_peak_v = {out_peak:.4f}")
    print(f"out_in_ratio = {out_peak / in_peak:.4f}")
    print(f"lag_deg = {lag:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, tone.ToneError, waves.WaveError, plot.PlotError, ValueError) as err:
        sys.exit(f"tone: {err}")
