#!/usr/bin/env python3
# ============================================================================
# ac.py    magnitude ripple from 0.1 to 4 MHz at the corner's code
# ============================================================================
import sys

from measure import decks, search, spice, trim


def main():
    settings = spice.corner()
    code = trim.nearest_code(search.search(settings))

    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code)
    deck += """
.control
set num_threads=1
ac dec 50 100k 4meg
let gain_db = db(v(out)/v(in))
let top = maximum(gain_db)
let bottom = minimum(gain_db)
let mag_pp_db = top - bottom
meas ac gain_1mhz_db find gain_db at=1meg
echo "gain_1mhz_db = $&gain_1mhz_db" >> FIGURES
echo "gain_max_db = $&top" >> FIGURES
echo "gain_min_db = $&bottom" >> FIGURES
echo "mag_pp_db = $&mag_pp_db" >> FIGURES
.endc
.end
"""
    found = spice.run(deck, settings["dir"], "ac")
    print(f"code = {code}")
    for name in ("gain_max_db", "gain_min_db", "gain_1mhz_db", "mag_pp_db"):
        print(f"{name} = {spice.need(found, name, 'ac'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as err:
        sys.exit(f"ac: {err}")
