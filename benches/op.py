#!/usr/bin/env python3
# ============================================================================
# op.py    saturation margins of the DCCII and buffer over the input range
# ============================================================================
import sys

from measure import decks, loops, margins, spice

# Y at VCM, and at VCM minus and plus the largest input of the datasheet
SIDES = (("low", -decks.INPUT_PEAK), ("mid", 0.0), ("high", decks.INPUT_PEAK))


def buffer_devices(text):
    """The buffer's current source (between OUT and AVDD) and its follower
    (gate Z, OUT on one side), found by their nets, each as a list of its
    fingers. An extracted cell gives several fingers, some with drain and
    source swapped."""
    found = margins.devices(text, "outbuf")
    groups = {
        "buffer_top": [device for device in found
                       if {device[2].upper(), device[4].upper()} == {"OUT", "AVDD"}],
        "buffer_follower": [device for device in found
                            if device[3].upper() == "Z" and "OUT" in (device[2].upper(), device[4].upper())],
    }
    for name, group in groups.items():
        if not group:
            raise margins.MarginError(f"outbuf: no device for {name}")
        if len({(device[1], device[3].upper()) for device in group}) != 1:
            raise margins.MarginError(f"outbuf: the fingers of {name} differ in model or gate")
    return groups


def least_by_name(names, values):
    """The least value under each name, for fingers that share one."""
    if not names or len(names) != len(values):
        raise margins.MarginError("names and margins differ in number or are empty")
    least = {}
    for name, value in zip(names, values):
        least[name] = min(value, least.get(name, value))
    return least


def run(settings, core, buffer, side, offset):
    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"])
    deck += f"""
* bias, reference, the core and the buffer with its load
vavdd  avdd 0 {{vdd}}
venh   enh  0 {{vdd}}
venhb  enhb 0 0
xiref  iref bench_iref
xbias  avdd 0 iref enh enhb vbn vcn vbp vcp biasgen
xvcm   avdd 0 enhb vbn vcn avdd vcm vcmref
vin    sig vcm {offset}
rsig   sig in 100
xdut   avdd 0 in xn xp cap z vbn vbp vcp enh enhb dccii
ccap   cap 0 19.6p
xbuf   avdd 0 z out vbn vcn vbp vcp enh enhb outbuf
cout   out 0 2p

.control
set num_threads=1
op
"""
    deck += "\n".join(margins.probe_lines(core, "xdut")) + "\n"
    deck += "".join(f'echo "m_{index} = $&m_{index}" >> FIGURES\n' for index in range(len(core)))
    fingers = [(name, device) for name, group in buffer.items() for device in group]
    deck += "\n".join(line.replace("let m_", "let b_")
                      for line in margins.probe_lines([device for _name, device in fingers], "xbuf")) + "\n"
    deck += "".join(f'echo "b_{index} = $&b_{index}" >> FIGURES\n' for index in range(len(fingers)))
    for node in ("z", "out", "in"):
        deck += f'let {node}_v = v({node})\necho "{node}_v = $&{node}_v" >> FIGURES\n'
    deck += 'let avdd_v = v(avdd)\necho "avdd_v = $&avdd_v" >> FIGURES\n.endc\n.end\n'
    figures = spice.run(deck, settings["dir"], f"op_{side}")
    core_margins = [spice.need(figures, f"m_{index}", "op") for index in range(len(core))]
    buffer_margins = least_by_name([name for name, _device in fingers],
                                   [spice.need(figures, f"b_{index}", "op") for index in range(len(fingers))])
    nodes = {node: spice.need(figures, f"{node}_v", "op") for node in ("z", "out", "in", "avdd")}
    return core_margins, buffer_margins, nodes


def main():
    settings = spice.corner()
    text = loops.expand(settings["netlist"])
    core = margins.devices(text, "dccii")
    buffer = buffer_devices(text)
    worst, worst_buffer = None, None
    for side, offset in SIDES:
        core_margins, buffer_margins, nodes = run(settings, core, buffer, side, offset)
        margin, where = margins.least(core_margins, core)
        print(f"y_{side}_v = {nodes['in']:.4f}")
        print(f"least_margin_{side}_mv = {1000 * margin:.2f}")
        print(f"# least of the core with Y at {nodes['in']:.3f} V: {where}")
        for name, value in buffer_margins.items():
            print(f"{name}_margin_{side}_mv = {1000 * value:.2f}")
        print(f"z_{side}_v = {nodes['z']:.4f}")
        print(f"out_{side}_v = {nodes['out']:.4f}")
        print(f"out_to_avdd_{side}_mv = {1000 * (nodes['avdd'] - nodes['out']):.1f}")
        worst = margin if worst is None else min(worst, margin)
        least = min(buffer_margins.values())
        worst_buffer = least if worst_buffer is None else min(worst_buffer, least)
    print(f"buffer_margin_mv = {1000 * worst_buffer:.2f}")
    print(f"least_margin_mv = {1000 * worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, margins.MarginError, ValueError) as err:
        sys.exit(f"op: {err}")
