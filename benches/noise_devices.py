#!/usr/bin/env python3
# ============================================================================
# noise_devices.py    output noise of each schematic device at 1 MHz
# ============================================================================
import math
import sys
from pathlib import Path

from measure import decks, loops, noise_parts, search, spice, trim

ROOT = Path(__file__).resolve().parents[1]
TOP = "xdut"
BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------- groups
GROUPS = ("dccii_devices", "dccii_resistors", "buffer", "bias", "vcmref", "others")
CELL_GROUPS = {"outbuf": "buffer", "biasgen": "bias", "vcmref": "vcmref"}

# ---------------------------------------------------------------- resistor check
# One unit of R1 and one of the reference string, each into a noiseless
# 8 kOhm load. The bench stops unless the kit's subcircuits give the thermal
# noise of their DC resistance, because a resistor model without it would
# drop R1, R2 and the string from every share.
UNITS = {
    "rppd":  "w=2e-6 l=61.64e-6 b=0",
    "rhigh": "w=0.5e-6 l=64e-6 b=0",
}
LOAD_OHM = 8e3
BIAS_V = 0.1
THERMAL_TOLERANCE = 0.03


def check_resistors(settings):
    header = spice.header_at(settings["header"])
    deck = "* thermal noise of the kit resistors\n" + header
    for model, size in UNITS.items():
        deck += (f"v{model} {model}_in 0 dc {BIAS_V} ac 1\n"
                 f"x{model} {model}_in {model}_out 0 {model} {size}\n"
                 f"rl{model} {model}_out 0 {LOAD_OHM:g} noisy=0\n")
    deck += ".control\nset num_threads=1\nop\n"
    for model in UNITS:
        deck += (f"let {model}_ohm = ({BIAS_V} - v({model}_out))/abs(i(v{model}))\n"
                 f'echo "{model}_ohm = $&{model}_ohm" >> FIGURES\n')
    # Both units in one run: each reaches the difference of the two outputs
    # through its own divider alone.
    output = ", ".join(f"{model}_out" for model in UNITS)
    deck += (f"noise v({output}) v{next(iter(UNITS))} lin 3 0.5meg 1.5meg 1\n"
             "setplot noise1\nset filetype=ascii\nwrite resistors.raw\n.endc\n.end\n")
    found = spice.run(deck, settings["dir"], "resistors")
    raw = Path(settings["dir"]) / "resistors.raw"
    if not raw.exists():
        raise spice.SpiceError(f"{raw}: not written")
    names, values = noise_parts.read_raw(raw.read_text(), str(raw))
    point = values[at_1mhz(names, values)]

    kelvin = float(settings["temp"]) + 273.15
    checked = {}
    for model in UNITS:
        ohm = spice.need(found, f"{model}_ohm", "resistors")
        thermal = sum(point[index] ** 2 for index, name in enumerate(names)
                      if name.startswith(f"onoise_n.x{model}.") and "thermal" in name)
        expected = 4 * BOLTZMANN * kelvin * ohm * (LOAD_OHM / (ohm + LOAD_OHM)) ** 2
        ratio = math.sqrt(thermal / expected)
        if abs(ratio - 1) > THERMAL_TOLERANCE:
            raise spice.SpiceError(f"{model}: thermal noise {ratio:.3f} of 4kTR in .noise")
        checked[model] = (ohm, ratio)
    return checked


def at_1mhz(names, values):
    if "frequency" not in names:
        raise noise_parts.NoiseError("no frequency vector")
    column = names.index("frequency")
    points = [index for index, point in enumerate(values) if abs(point[column] - decks.TONE_HZ) < 1]
    if len(points) != 1:
        raise noise_parts.NoiseError("no single point at 1 MHz")
    return points[0]


# ---------------------------------------------------------------- cells
def instances():
    """Instance and cell of every leaf below apf_analog."""
    found, inside = {}, False
    for words in noise_parts.statements((ROOT / "spice" / "apf_analog.spice").read_text()):
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "apf_analog"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            found[head] = words[-1]
    if not found:
        raise noise_parts.NoiseError("no instances in apf_analog")
    return found


def matchings(netlist, cells):
    """Each cell of the simulated netlist against its schematic."""
    found = {}
    for cell in sorted(set(cells)):
        schematic = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
        found[cell] = noise_parts.match(noise_parts.cell_devices(schematic, cell),
                                        noise_parts.cell_devices(netlist, cell), cell)
    return found


def probes(netlist, cells):
    """Operating-point lines for the current of every MOS device and kit
    resistor, and the schematic device each belongs to."""
    lines, owners = [], []
    for instance, cell in cells.items():
        for device in noise_parts.cell_devices(netlist, cell):
            if device.kind == "mos":
                inner, value = f"n{device.model}", "ids"
            elif device.kind == "resistor":
                inner, value = "nr1", "ibody"
            else:
                continue
            index = len(owners)
            lines.append(f"let i_{index} = abs(@n.{TOP}.{instance}.{device.name.lower()}.{inner}[{value}])")
            lines.append(f'echo "i_{index} = $&i_{index}" >> FIGURES')
            owners.append((instance, device.name))
    return lines, owners


def currents(found, owners, cells, matches):
    """Current of each schematic device, its fingers' currents summed."""
    total = {}
    for index, (instance, name) in enumerate(owners):
        matching = matches[cells[instance]]
        if name not in matching.found:
            continue
        key = f"{TOP}.{instance}.{matching.found[name]}"
        total[key] = total.get(key, 0.0) + spice.need(found, f"i_{index}", "noise_devices")
    return total


def group(share):
    if share.cell == "dccii" and share.kind == "resistor":
        return "dccii_resistors"
    if share.cell == "dccii" and share.kind in ("mos", "capacitor"):
        return "dccii_devices"
    return CELL_GROUPS.get(share.cell, "others")


# ---------------------------------------------------------------- run
def main():
    settings = spice.corner()
    checked = check_resistors(settings)

    netlist = loops.expand(settings["netlist"])
    cells = instances()
    matches = matchings(netlist, cells.values())
    code = trim.nearest_code(search.search(settings))

    header = spice.header_at(settings["header"])
    deck = decks.preamble(header, settings["netlist"]) + decks.analog(code)
    lines, owners = probes(netlist, cells)
    # Three points, because a one-point sweep gives scalars. The trailing 1
    # keeps every device's vector in noise1, written as an ASCII rawfile so
    # that names with spaces stay whole.
    deck += "\n.control\nset num_threads=1\nop\n" + "\n".join(lines) + "\n"
    deck += """noise v(out) vsig lin 3 0.5meg 1.5meg 1
setplot noise1
let vn_out_nv = onoise_spectrum[1]*1e9
let vn_in_nv = inoise_spectrum[1]*1e9
echo "vn_out_nv = $&vn_out_nv" >> FIGURES
echo "vn_in_nv = $&vn_in_nv" >> FIGURES
set filetype=ascii
write noise_devices.raw
.endc
.end
"""
    found = spice.run(deck, settings["dir"], "noise_devices")
    raw = Path(settings["dir"]) / "noise_devices.raw"
    if not raw.exists():
        raise spice.SpiceError(f"{raw}: not written")
    names, values = noise_parts.read_raw(raw.read_text(), str(raw))
    point = values[at_1mhz(names, values)]
    if "onoise_spectrum" not in names:
        raise noise_parts.NoiseError("no onoise_spectrum vector")
    total = point[names.index("onoise_spectrum")]

    totals = noise_parts.device_totals(names, point)
    shares = noise_parts.ranked(noise_parts.by_device(totals, cells, matches, TOP))
    percent, whole = noise_parts.percentages(shares, total)
    amps = currents(found, owners, cells, matches)

    print(f"code = {code}")
    for model, (ohm, ratio) in checked.items():
        print(f"{model}_unit_ohm = {ohm:.1f}")
        print(f"{model}_thermal_ratio = {ratio:.4f}")
    print(f"vn_out_nv = {total * 1e9:.3f}")
    print(f"vn_in_nv = {spice.need(found, 'vn_in_nv', 'noise_devices'):.3f}")
    print(f"# {'device':<40} {'fingers':>7} {'current uA':>10} {'nV/rtHz':>9} {'share %':>8}")
    for share in shares:
        current = f"{amps[share.name] * 1e6:.2f}" if share.name in amps else "-"
        print(f"# {share.name:<40} {share.parts:>7} {current:>10} "
              f"{math.sqrt(share.power) * 1e9:>9.3f} {percent[share.name]:>8.3f}")
    for name in GROUPS:
        part = sum(percent[share.name] for share in shares if group(share) == name)
        print(f"share_{name}_pct = {part:.3f}")
    print(f"share_sum_pct = {whole:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, noise_parts.NoiseError, OSError, ValueError) as err:
        sys.exit(f"noise_devices: {err}")
