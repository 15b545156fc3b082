#!/usr/bin/env python3
# ============================================================================
# op.py    saturation margins of the DCCII at both ends of the swing
# ============================================================================
import sys

from measure import decks, loops, margins, spice

LEVELS = (1.2, 1.8)


def run(settings, found, level):
    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"])
    deck += f"""
* bias, reference and the core with its loads
vavdd  avdd 0 {{vdd}}
venh   enh  0 {{vdd}}
venhb  enhb 0 0
xiref  iref bench_iref
xbias  avdd 0 iref enh enhb vbn vcn vbp vcp biasgen
xvcm   avdd 0 enhb vbn vcn vcm vcmref
vin    sig 0 {level}
rsig   sig in 100
xdut   avdd 0 in xn xp cap z vbn vbp vcp enh enhb dccii
ccap   cap 0 19.6p
cz     z 0 30f

.control
set num_threads=1
op
"""
    deck += "\n".join(margins.probe_lines(found, "xdut")) + "\n"
    deck += "".join(f'echo "m_{index} = $&m_{index}" >> FIGURES\n' for index in range(len(found)))
    deck += 'let z_v = v(z)\necho "z_v = $&z_v" >> FIGURES\n.endc\n.end\n'
    figures = spice.run(deck, settings["dir"], f"op_{level}")
    values = [spice.need(figures, f"m_{index}", "op") for index in range(len(found))]
    return values, spice.need(figures, "z_v", "op")


def main():
    settings = spice.corner()
    found = margins.devices(loops.expand(settings["netlist"]), "dccii")
    worst = None
    for level, side in zip(LEVELS, ("low", "high")):
        values, z_v = run(settings, found, level)
        margin, where = margins.least(values, found)
        print(f"least_margin_{side}_mv = {1000 * margin:.2f}")
        print(f"z_{side}_v = {z_v:.4f}")
        print(f"# least at Y = {level} V: {where}")
        worst = margin if worst is None else min(worst, margin)
    print(f"least_margin_mv = {1000 * worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, margins.MarginError, ValueError) as err:
        sys.exit(f"op: {err}")
