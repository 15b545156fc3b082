# ============================================================================
# margins.py    saturation margins of the MOS devices of a cell
# ============================================================================
from measure import loops

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class MarginError(ValueError):
    pass


def devices(text, cell):
    """MOS devices of a subcircuit as (name, model, drain, gate, source).

    Devices are read by model and terminal order, never by name, so an
    extracted netlist serves as well as the schematic. A device whose drain
    and source are one net (a dummy) is left out."""
    found = []
    try:
        for _index, words in loops.cell_devices(text.splitlines(), cell):
            model = next((word for word in words[1:] if word in MOS_MODELS), None)
            if not words[0].lower().startswith("x") or model is None:
                continue
            if words.index(model) != 5:
                raise MarginError(f"{words[0]}: {model} without four terminals")
            drain, gate, source = words[1], words[2], words[3]
            if drain.lower() != source.lower():
                found.append((words[0], model, drain, gate, source))
    except loops.LoopError as err:
        raise MarginError(str(err)) from err
    if not found:
        raise MarginError(f"no MOS device in subcircuit {cell}")
    return found


def probe_lines(found, path):
    """Control lines that set 'm_<index>' to |VDS| - |VDSAT| in volts."""
    lines = []
    for index, (name, model, *_rest) in enumerate(found):
        inner = f"@n.{path}.{name.lower()}.n{model}"
        lines.append(f"let m_{index} = abs({inner}[vds]) - abs({inner}[vdss])")
    return lines


def least(margins, found):
    """The least margin and the device that has it, named by its nets."""
    if not margins or len(margins) != len(found):
        raise MarginError("margins and devices differ in number or are empty")
    index = min(range(len(margins)), key=lambda k: margins[k])
    name, model, drain, gate, source = found[index]
    return margins[index], f"{model[-4:]} d={drain} g={gate} s={source}"
