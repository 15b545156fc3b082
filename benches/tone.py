#!/usr/bin/env python3
# ============================================================================
# tone.py    whole macro with the sequencer, lag of the OUT tone
# ============================================================================
import sys
from pathlib import Path

from measure import decks, search, spice, tone, trim, waves

STOP_US = 11
FIT_START_US = 9
ENABLE_US = 2.02


def main():
    settings = spice.corner()
    code = trim.nearest_code(search.search(settings))

    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"]) + decks.macro(code, enable_ns=round(1000 * ENABLE_US))
    # EN rises 20 ns after a CLK edge. The step is held to 0.5 ns all the
    # same, because a 1 ns step still collapsed on later CLK edges at slow.
    deck += f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(in) v(out) v(ready)
tran 2n {STOP_US}u 0 0.5n
wrdata tone.txt v(in) v(out) v(ready)
.endc
.end
"""
    spice.run(deck, settings["dir"], "tone", waves_only=True)
    table = waves.read_table(Path(settings["dir"]) / "tone.txt")
    t = waves.column(table, "time")

    ready = tone.crossing(t, waves.column(table, "v(ready)"), float(settings["dvdd"]) / 2)
    if ready > FIT_START_US * 1e-6:
        raise spice.SpiceError(f"READY at {ready * 1e6:.3f} us, after the fit window")
    lag = tone.lag_deg(t, waves.column(table, "v(in)"), waves.column(table, "v(out)"),
                       decks.TONE_HZ, FIT_START_US * 1e-6, 2)
    amplitude, _ = tone.fit(t, waves.column(table, "v(out)"), decks.TONE_HZ, FIT_START_US * 1e-6, 2)

    print(f"code = {code}")
    print(f"ready_us = {(ready - ENABLE_US * 1e-6) * 1e6:.4f}")
    print(f"out_peak_v = {amplitude:.4f}")
    print(f"lag_deg = {lag:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, tone.ToneError, waves.WaveError, ValueError) as err:
        sys.exit(f"tone: {err}")
