# ============================================================================
# loops.py    loop gain by Tian's method
# ============================================================================
import re
from pathlib import Path

import numpy as np

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE)


class LoopError(ValueError):
    pass


# ---------------------------------------------------------------- netlists
def expand(netlist_path):
    """The text of a netlist with its .include lines replaced by the files."""
    lines = []
    for line in Path(netlist_path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.extend(expand(match.group(1)).splitlines())
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def cell_devices(lines, cell):
    """(index, words) of every device line inside one subcircuit.

    A missing subcircuit raises LoopError."""
    inside = found = False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside:
            yield index, words
    if not found:
        raise LoopError(f"no subcircuit {cell}")


def insert_probe(text, cell, net, model, terminals):
    """Break a net inside a subcircuit at the terminals of every device of a model.

    Every terminal (by position) of a 'model' device that lies on 'net' moves
    to a new node (the load side), and a probe source joins it to the net (the
    driver side). Devices are found by net and terminal, never by name, and
    nets without regard to case, so the break holds on an extracted netlist,
    whose devices are renumbered and whose inner nets are lower case."""
    lines = text.splitlines()
    probe_line = None
    driver = None
    load = f"loop_probe_{net}"
    for index, words in cell_devices(lines, cell):
        if model not in words[1:]:
            continue
        pins = words.index(model, 1) - 1
        hit = False
        for pin in terminals:
            if pin < pins and words[pin + 1].lower() == net.lower():
                driver = words[pin + 1]
                words[pin + 1] = load
                hit = True
        if hit:
            lines[index] = " ".join(words)
            if probe_line is None:
                probe_line = index
    if probe_line is None:
        raise LoopError(f"no {model} terminal {list(terminals)} on {net} in subcircuit {cell}")
    lines[probe_line] += (f"\nvprobe {load} {driver} dc 0 ac {{probe_v}}"
                          f"\niprobe 0 {load} dc 0 ac {{probe_i}}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- Tian
def loop_gain(v_load, v_driver, i_probe):
    """Return ratio from the two injections.

    v_load, v_driver: node voltages with the voltage injected (probe_v = 1).
    i_probe: current from load to driver through the probe with the current
    injected (probe_i = 1)."""
    voltage_ratio = -np.asarray(v_driver) / np.asarray(v_load)
    current_ratio = np.asarray(i_probe) / (1 - np.asarray(i_probe))
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Phase margin in degrees and the peak of |T| in dB.

    Positive feedback at the lowest frequency counts as 0 degrees, and a loop
    whose gain never reaches 0 dB as 180 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or gain.shape != frequency.shape:
        raise LoopError("loop gain and frequency differ in length or are empty")
    peak_db = 20 * np.log10(np.max(np.abs(gain)))

    if gain[0].real <= 0:
        return 0.0, peak_db
    magnitude = np.abs(gain)
    above = magnitude >= 1
    if not above.any():
        return 180.0, peak_db

    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise LoopError("the loop gain stays above 0 dB over the whole sweep")
    worst = 180.0
    for index in falls:
        fraction = np.log(magnitude[index]) / np.log(magnitude[index] / magnitude[index + 1])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        worst = min(worst, 180.0 + crossing_phase)
    return max(worst, 0.0), peak_db


def least(results):
    """The entry (name, margin, peak) with the least phase margin."""
    results = list(results)
    if not results:
        raise LoopError("no loop was measured")
    return min(results, key=lambda entry: entry[1])
