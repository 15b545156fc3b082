# ============================================================================
# search.py    trim search of the command benches
# ============================================================================
from measure import decks, spice, trim

# Every node gets 10 GOhm to ground, so that the operating point is found
# even where the capacitor node floats, as with the hold switch open; 1 TOhm
# still lost it at fast. 0.1 nS beside the 125 uS of R1 moves no lag.
SHUNT = ".options rshunt=1e10\n"


def search(settings):
    """Lag at 1 MHz for every code at 27 C and 3.3 V on the corner's process."""
    header = spice.header_at(settings["header"], temp=27, vdd=3.3, dvdd=1.2)
    deck = decks.preamble(header, settings["netlist"]) + SHUNT + decks.analog(trim.DEFAULT_CODE)
    deck += decks.code_sweep(decks.PHASE_AT_1MHZ)
    found = spice.run(deck, settings["dir"], "search")
    return {code: spice.need(found, f"phase_{code}", "search") for code in trim.CODES}


def phase_at_corner(settings, code, name):
    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"]) + SHUNT + decks.analog(code)
    deck += ".control\nset num_threads=1\n" + "\n".join(decks.PHASE_AT_1MHZ).replace("CODE", "0")
    deck += "\n.endc\n.end\n"
    return spice.need(spice.run(deck, settings["dir"], name), "phase_0", name)
