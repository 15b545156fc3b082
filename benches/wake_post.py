#!/usr/bin/env python3
# ============================================================================
# wake_post.py    wake-up time from the wake bench waveforms
# ============================================================================
import os
import sys
from pathlib import Path

from measure import tone, waves

FREQUENCY = 1e6
ENABLE_AFTER = 8e-6
STEADY_START = 16e-6
STEP = 5e-9


def main():
    table = waves.read_table(Path(os.environ["SIGNOFF_DIR"]) / "wake.txt")
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    t = waves.column(table, "time")

    enable = tone.crossing(t, waves.column(table, "v(en)"), dvdd / 2, after=ENABLE_AFTER)
    ready = tone.crossing(t, waves.column(table, "v(ready)"), dvdd / 2, after=enable)
    settled = tone.settle_time(t, waves.column(table, "v(out)"), FREQUENCY, ready, STEADY_START, STEP)

    print(f"ready_us = {(ready - enable) * 1e6:.4f}")
    print(f"twake_us = {(settled - enable) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, tone.ToneError, waves.WaveError) as err:
        sys.exit(f"wake_post: {err}")
