#!/usr/bin/env python3
# ============================================================================
# wakeseq_cells.py    power-down DVDD current of each routed sequencer cell
# ============================================================================
import re
import sys
from collections import defaultdict

from measure import loops, spice

ROUTED = "wakeseq_routed"
SUPPLY = "DVDD"

# CLK held low from 2 to 4 us, running from 5.02 to 8.02 us (48 periods)
WINDOWS = {"stopped": ("2u", "4u"), "running": ("5.02u", "8.02u")}


# ---------------------------------------------------------------- netlist
def routed_cells(text):
    """Ports, cell lines and other lines of the routed subcircuit."""
    ports, cells, others = None, [], []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == ROUTED:
            inside, ports = True, words[2:]
        elif inside and head == ".ends":
            break
        elif inside and head.startswith("x"):
            cells.append(words)
        elif inside:
            others.append(line)
    if ports is None:
        raise spice.SpiceError(f"no subcircuit {ROUTED} in the netlist")
    if SUPPLY not in ports:
        raise spice.SpiceError(f"{ROUTED} has no {SUPPLY} port")
    return ports, cells, others


def metered(ports, cells, others):
    """The routed subcircuit with each cell's supply pin behind its own 0 V source."""
    lines = [f".subckt wakeseq_metered {' '.join(ports)}"]
    for index, words in enumerate(cells):
        if words[1:-1].count(SUPPLY) != 1:
            raise spice.SpiceError(f"{words[0]} has no single {SUPPLY} pin")
        node = f"supply_{index}"
        lines.append(" ".join(node if word == SUPPLY else word for word in words))
        lines.append(f"vcell{index} {SUPPLY} {node} 0")
    lines.extend(others)
    lines.append(".ends wakeseq_metered")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- deck
def deck(settings, ports, cells, others):
    header = spice.header_at(settings["header"])
    text = "* wakeseq cells\n" + header.rstrip() + "\n"
    text += f'.include "{settings["netlist"]}"\n'
    text += ".options method=gear reltol=1e-4 vntol=1e-5\n\n"
    text += metered(ports, cells, others)
    pins = {"clk": "clk", "en": "en", "VSS": "0", SUPPLY: "dvdd"}
    text += f"""
* sources as in the wakeseq_pd bench, EN low throughout
vdvdd  dvdd      0 pwl(0 0 1u {{dvdd}})
vclk   clk_drive 0 pulse(0 {{dvdd}} 4.5u 1n 1n 30.25n 62.5n)
rclk   clk_drive clk 1k
cclk   clk       0 50f
ren    0 en 1k
cen    en        0 50f
xdut   {' '.join(pins.get(port, port) for port in ports)} wakeseq_metered
"""
    for port in ports:
        if port not in pins:
            text += f"cload_{port} {port} 0 10f\n"
    text += "\n.control\nset num_threads=1\ntran 1n 8.1u 0 0.5n\n"
    for window, (start, stop) in WINDOWS.items():
        text += f"meas tran {window} avg i(vdvdd) from={start} to={stop}\n"
        text += f'echo "{window} = $&{window}" >> FIGURES\n'
        for index in range(len(cells)):
            name = f"{window}{index}"
            text += f"meas tran {name} avg i(v.xdut.vcell{index}) from={start} to={stop}\n"
            text += f'echo "{name} = $&{name}" >> FIGURES\n'
    text += ".endc\n.end\n"
    return text


# ---------------------------------------------------------------- report
def figure_name(instance):
    return re.sub(r"_+", "_", instance[1:].lower()).strip("_")


def main():
    settings = spice.corner()
    ports, cells, others = routed_cells(loops.expand(settings["netlist"]))
    found = spice.run(deck(settings, ports, cells, others), settings["dir"], "wakeseq_cells")

    for window in WINDOWS:
        total = -1e9 * spice.need(found, window, "wakeseq_cells")
        by_master = defaultdict(lambda: [0, 0.0])
        print(f"idvdd_{window}_na = {total:.4f}")
        for index, words in enumerate(cells):
            current = 1e9 * spice.need(found, f"{window}{index}", "wakeseq_cells")
            by_master[words[-1]][0] += 1
            by_master[words[-1]][1] += current
            print(f"cell_{figure_name(words[0])}_{window}_na = {current:.4f}")
        for master, (count, current) in sorted(by_master.items(), key=lambda item: -item[1][1]):
            print(f"# {window}: {count} x {master}, {current:.3f} nA")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, loops.LoopError, ValueError) as err:
        sys.exit(f"wakeseq_cells: {err}")
