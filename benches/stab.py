#!/usr/bin/env python3
# ============================================================================
# stab.py    loop gain of every feedback loop by Tian's method
# ============================================================================
import sys
from pathlib import Path

import numpy as np

from measure import decks, loops, search, spice, trim, waves

# ---------------------------------------------------------------- loops
# Each loop is broken at the gates that its driver feeds, found by net and
# terminal. The copies to Z sit on the load side with the shunt devices, so
# the XP break also opens the path through Z and R2.
LOOPS = [
    # name          cell      net      model            terminals
    ("xn_stage",    "dccii",  "DN",    "sg13_hv_nmos",  (1,)),
    ("xp_stage",    "dccii",  "DP",    "sg13_hv_nmos",  (1,)),
    ("z_to_xp",     "dccii",  "Z",     "rppd",          (0, 1)),
    # The output buffer's shunt loop, broken where the follower's drain
    # (the driver) meets RBREAK and the mirror (the load).
    ("outbuf",      "outbuf", "SENSE", "rppd",          (0, 1)),
]

INSTANCE = {"dccii": "xdut.xcore", "outbuf": "xdut.xbuf"}


def sweep(settings, header, code, name, cell, net, model, terminals):
    netlist = loops.insert_probe(loops.expand(settings["netlist"]), cell, net, model, terminals)
    netlist_path = Path(settings["dir"]) / f"stab_{name}.spice"
    netlist_path.write_text(netlist)

    driver = netlist.split(f"vprobe loop_probe_", 1)[1].split()[0]
    path = INSTANCE[cell]
    deck = decks.preamble(header, netlist_path) + decks.analog(code, ac_input=0)
    # The driver side is the load side less the injected 1 V, so a driver
    # that is a port of the cell needs no name from the level above.
    deck += f"""
.param probe_v=0 probe_i=0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alterparam probe_v=1
reset
ac dec 40 1k 10g
let vload = v({path}.loop_probe_{driver})
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1k 10g
let ti = i(v.{path}.vprobe)
let vload_re = real(ac1.vload)
let vload_im = imag(ac1.vload)
let ti_re = real(ti)
let ti_im = imag(ti)
let f = real(frequency)
wrdata stab_{name}.txt f vload_re vload_im ti_re ti_im
.endc
.end
"""
    spice.run(deck, settings["dir"], f"stab_{name}", waves_only=True)
    table = waves.read_table(Path(settings["dir"]) / f"stab_{name}.txt")
    frequency = waves.column(table, "f")
    v_load = waves.column(table, "vload_re") + 1j * waves.column(table, "vload_im")
    i_probe = waves.column(table, "ti_re") + 1j * waves.column(table, "ti_im")
    gain = loops.loop_gain(v_load, v_load - 1, i_probe)
    return loops.margin(frequency, gain)


def main():
    settings = spice.corner()
    code = trim.nearest_code(search.search(settings))
    header = spice.header_at(settings["header"])

    results = []
    print(f"code = {code}")
    for name, cell, net, model, terminals in LOOPS:
        pm, peak = sweep(settings, header, code, name, cell, net, model, terminals)
        print(f"pm_{name}_deg = {pm:.2f}")
        print(f"peak_{name}_db = {peak:.2f}")
        results.append((name, pm, peak))
    name, pm, peak = loops.least(results)
    print(f"pm_deg = {pm:.2f}")
    print(f"peak_db = {peak:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, loops.LoopError, waves.WaveError, ValueError) as err:
        sys.exit(f"stab: {err}")
