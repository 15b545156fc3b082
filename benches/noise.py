#!/usr/bin/env python3
# ============================================================================
# noise.py    input-referred noise at 1 MHz from .noise
# ============================================================================
import sys

from measure import decks, search, spice, trim


def main():
    settings = spice.corner()
    code = trim.nearest_code(search.search(settings))

    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code)
    # Three points, because a one-point sweep gives scalars that cannot be
    # indexed. The middle one is 1 MHz.
    deck += """
.control
set num_threads=1
noise v(out) vsig lin 3 0.5meg 1.5meg
setplot noise1
let vn_in_nv = inoise_spectrum[1]*1e9
let vn_out_nv = onoise_spectrum[1]*1e9
echo "vn_out_nv = $&vn_out_nv" >> FIGURES
echo "vn_in_nv = $&vn_in_nv" >> FIGURES
.endc
.end
"""
    found = spice.run(deck, settings["dir"], "noise")
    print(f"code = {code}")
    for name in ("vn_out_nv", "vn_in_nv"):
        print(f"{name} = {spice.need(found, name, 'noise'):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as err:
        sys.exit(f"noise: {err}")
