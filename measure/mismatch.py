# ============================================================================
# mismatch.py    mismatch of chosen devices only, on the kit's models
# ============================================================================
import re
from dataclasses import dataclass, field
from pathlib import Path

# terminals of every kit device that draws mismatch
TERMINALS = {
    "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4,
    "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2,
}
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}

# draws of each device, as the instance parameters that hold them
DRAWS = {"mos": ("w", "l", "delvto", "factuo"), "resistor": ("nsmm_rsh", "nsmm_w", "nsmm_l")}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)
LIB = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+\S+\s*)$", re.IGNORECASE)
SWITCH = "(mm_ok != 1 ? 0 : 1)"


class MismatchError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MismatchError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# ---------------------------------------------------------------- netlists
def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    width: float
    length: float
    names: list = field(default_factory=list)

    @property
    def kind(self):
        return "mos" if self.model in MOS else "resistor" if self.model in RESISTORS else "cap"

    def ends(self):
        """Nets whose order does not matter: drain and source, or the two ends."""
        return (self.nets[0], self.nets[2]) if self.kind == "mos" else self.nets[:2]

    def fixed(self):
        """Nets whose position matters: gate and bulk, or the body."""
        return (self.nets[1], self.nets[3]) if self.kind == "mos" else self.nets[2:]

    def dummy(self):
        first, second = self.ends()
        return first == second


def parameters_at(words):
    """Index of the first name=value word of an instance line."""
    return next((index for index, word in enumerate(words) if "=" in word), len(words))


def device(words):
    """The kit device of one instance line, or None for any other line."""
    if not words or words[0][0].lower() != "x":
        return None
    split = parameters_at(words)
    model = words[split - 1].lower()
    if model not in TERMINALS:
        return None
    nets = tuple(net.lower() for net in words[1:split - 1])
    if len(nets) != TERMINALS[model]:
        raise MismatchError(f"{words[0]}: {len(nets)} nets for {model}")
    params = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MismatchError(f"{words[0]}: no {key}")
    multiplier = number(params.get("m", "1"))
    return Device(words[0], model, nets, number(params["w"]) * multiplier, number(params["l"]), [words[0]])


def subckts(text):
    """Kit devices and calls of every subcircuit: {name: (devices, calls)},
    calls as (instance, subcircuit)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            found[current] = ([], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            item = device(words)
            if item:
                found[current][0].append(item)
            else:
                split = parameters_at(words)
                found[current][1].append((words[0].lower(), words[split - 1].lower()))
    return found


# ---------------------------------------------------------------- extracted fingers to schematic devices
def units(schematic):
    """Schematic devices, with parallel ones (same model, fixed nets, ends
    and length) merged into one unit, since no extraction can tell them apart."""
    merged = {}
    for item in schematic:
        key = (item.model, item.fixed(), frozenset(item.ends()), round(item.length * 1e9, 3))
        if key in merged:
            merged[key].width += item.width
            merged[key].names.append(item.name)
        else:
            merged[key] = Device(item.name, item.model, item.nets, item.width, item.length, [item.name])
    return list(merged.values())


def pairings(finger, unit):
    """Net pairs (extracted, schematic) for each way the finger may sit on the unit."""
    if finger.model != unit.model or abs(finger.length - unit.length) > 1e-3 * unit.length:
        return []
    fixed = list(zip(finger.fixed(), unit.fixed()))
    first, second = finger.ends()
    one, two = unit.ends()
    ways = [fixed + [(first, one), (second, two)]]
    if first != second or one != two:
        ways.append(fixed + [(first, two), (second, one)])
    return ways


def consistent(pairs, mapping, claimed):
    """The new nets of the pairs, or None where they disagree with the known
    nets or put an unknown net on a claimed one."""
    new = {}
    for ext, sch in pairs:
        if ext in mapping:
            if mapping[ext] != sch:
                return None
        elif ext in new:
            if new[ext] != sch:
                return None
        elif sch in claimed or sch in new.values():
            return None
        else:
            new[ext] = sch
    return new


def match(schematic, extracted):
    """{extracted finger name: schematic unit, or None for a dummy}.

    Nets are matched by name without regard to case. A net that the
    extraction renamed is learnt from a finger that fits exactly one unit.
    A finger that fits no unit (and is no dummy) or several, a unit without
    fingers, or fingers whose widths do not add up to the unit's width fail."""
    pool = units(schematic)
    sch_nets = {net for item in schematic for net in item.nets}
    ext_nets = {net for item in extracted for net in item.nets}
    mapping = {net: net for net in ext_nets if net in sch_nets}
    claimed = set(mapping.values())
    found, pending = {}, list(extracted)

    progress = True
    while pending and progress:
        progress, waiting = False, []
        for finger in pending:
            options = []
            for unit in pool:
                for pairs in pairings(finger, unit):
                    new = consistent(pairs, mapping, claimed)
                    if new is not None:
                        options.append((unit, new))
            fits = {id(unit) for unit, _ in options}
            known = all(net in mapping for net in finger.nets)
            if len(fits) == 1 and (known or len(options) == 1):
                unit, new = options[0]
                found[finger.name] = unit
                mapping.update(new)
                claimed.update(new.values())
                progress = True
            elif known and len(fits) > 1:
                raise MismatchError(f"{finger.name} fits several devices: "
                                    + ", ".join(sorted(unit.name for unit, _ in options)))
            else:
                waiting.append(finger)
        pending = waiting

    for finger in pending:
        if finger.dummy():
            found[finger.name] = None
        else:
            raise MismatchError(f"{finger.name} ({finger.model} {' '.join(finger.nets)}) fits no device"
                                " or several")

    for unit in pool:
        width = sum(finger.width for finger in extracted if found.get(finger.name) is unit)
        if abs(width - unit.width) > 1e-6 * unit.width:
            raise MismatchError(f"{'+'.join(unit.names)}: fingers add up to {width * 1e6:.3f} um,"
                                f" the schematic gives {unit.width * 1e6:.3f} um")
    return found


# ---------------------------------------------------------------- groups
def group_of_instances(cell, schematic, extracted, groups):
    """{instance of the cell's netlist: group, or None for a dummy}.

    groups maps each group to {cell: [schematic device names]}, or to
    {cell: "*"} for a whole cell. Every schematic device must lie in
    exactly one group, and parallel devices in the same one."""
    member, whole = {}, []
    for group, cells in groups.items():
        names = cells.get(cell)
        if names == "*":
            whole.append(group)
            continue
        for name in names or ():
            if name.lower() in member:
                raise MismatchError(f"{cell} {name} is in {member[name.lower()]} and {group}")
            member[name.lower()] = group
    if whole and (len(whole) > 1 or member):
        raise MismatchError(f"{cell} is split between groups")

    named = {item.name.lower()[1:] for item in schematic}
    if not whole:
        for name in member:
            if name not in named:
                raise MismatchError(f"{cell} has no device {name.upper()}")
        for name in sorted(named - set(member)):
            raise MismatchError(f"{cell} {name.upper()} is in no group")

    found = {}
    for finger, unit in match(schematic, extracted).items():
        if unit is None:
            found[finger] = None
        elif whole:
            found[finger] = whole[0]
        else:
            owners = {member[name.lower()[1:]] for name in unit.names}
            if len(owners) != 1:
                raise MismatchError(f"{cell}: parallel devices {'+'.join(unit.names)}"
                                    f" lie in {', '.join(sorted(owners))}")
            found[finger] = owners.pop()
    return found


# ---------------------------------------------------------------- netlists with set draws
def blocks(text):
    """{subcircuit: (its .subckt line, its body lines)}, continuations joined."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            current = words[1].lower()
            found[current] = (line, [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def renamed_call(words, name):
    split = parameters_at(words)
    return " ".join(words[:split - 1] + [name] + words[split:])


def flat_netlist(texts, body, setting):
    """A copy of every subcircuit for each place it takes under the top
    level, so that each device can carry its own draws, and the top level
    calling the copies. setting(path, device) gives the words to add to a
    device line. Returns (subcircuits, top level)."""
    definitions = {}
    for text in texts:
        definitions.update(blocks(text))
    out = []

    def copy(path, cell):
        if cell not in definitions:
            raise MismatchError(f"no subcircuit {cell}")
        name = f"{cell}__{path.replace('.', '_')}"
        head, lines = definitions[cell]
        words = head.split()
        text = [" ".join([words[0], name] + words[2:])]
        for line in lines:
            words = line.split()
            item = device(words) if words and not words[0].startswith("*") else None
            if item:
                kept = [word for word in words if not word.lower().startswith("mm_")]
                text.append(" ".join(kept + setting(f"{path}.{item.name.lower()}", item)))
            elif words and words[0][0].lower() == "x":
                split = parameters_at(words)
                child = copy(f"{path}.{words[0].lower()}", words[split - 1].lower())
                text.append(renamed_call(words, child))
            else:
                text.append(line)
        out.append("\n".join(text + [".ends"]))
        return name

    top = []
    for line in logical_lines(body):
        words = line.split()
        if words and words[0][0].lower() == "x":
            split = parameters_at(words)
            line = renamed_call(words, copy(words[0].lower(), words[split - 1].lower()))
        top.append(line)
    return "\n\n".join(out) + "\n", "\n".join(top) + "\n"


# ---------------------------------------------------------------- models with draws from the instance
def fixed_models(text):
    """Model text in which each mismatch draw of a subcircuit is read from
    an instance parameter mm_KEY, KEY being the parameter that the draw sets.

    With mm_ok=0 the nominal stays. ngspice draws no number for agauss or
    gauss with a sigma of zero, so the kit's own mm_ok=0 moves every later
    device onto other draws. Draws set on the instances hold whatever is
    switched off. Returns the text and {subcircuit: keys}."""
    out, position, keys, current = [], 0, {}, None
    pattern = re.compile(r"\b(a?gauss)\(|^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
    while True:
        found = pattern.search(text, position)
        if not found:
            out.append(text[position:])
            break
        if found.group(2):
            current = found.group(2).lower()
            out.append(text[position:found.end()])
            position = found.end()
            continue
        start, depth, index = found.end(), 1, found.end()
        while depth and index < len(text):
            depth += {"(": 1, ")": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise MismatchError(f"unbalanced {found.group(1)} call")
        args = split_arguments(text[start:index - 1])
        before = text[position:found.start()]
        key = re.search(r"(\w+)\s*=\s*'\s*$", before)
        out.append(before)
        if len(args) == 3 and args[2].replace(" ", "") == SWITCH.replace(" ", ""):
            if not key or current is None:
                raise MismatchError(f"a draw outside KEY='...' in {current}")
            keys.setdefault(current, []).append(key.group(1).lower())
            out.append(f"(mm_ok != 1 ? ({args[0].strip()}) : mm_{key.group(1).lower()})")
        else:
            out.append(text[found.start():index])
        position = index
    text = "".join(out)
    for cell, names in keys.items():
        text = declare(text, cell, sorted(set(names)))
    return text, {cell: sorted(set(names)) for cell, names in keys.items()}


def declare(text, cell, names):
    """Defaults of 0 for the new parameters, after the subcircuit's mm_ok=1."""
    start = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.IGNORECASE | re.MULTILINE)
    switch = re.compile(r"\bmm_ok=1\b")
    found = switch.search(text, start.end())
    end = re.search(r"^\s*\.ends", text[start.end():], re.IGNORECASE | re.MULTILINE)
    if not found or (end and found.start() > start.end() + end.start()):
        raise MismatchError(f"{cell} declares no mm_ok=1")
    added = " ".join(f"mm_{name}=0" for name in names)
    return text[:found.end()] + " " + added + text[found.end():]


def split_arguments(text):
    args, depth, start = [], 0, 0
    for index, char in enumerate(text):
        depth += {"(": 1, ")": -1}.get(char, 0)
        if char == "," and depth == 0:
            args.append(text[start:index])
            start = index + 1
    args.append(text[start:])
    return args


def fixed_header(header_text, folder):
    """The corner header with its model libraries copied into folder with
    draws from the instances. A header without mismatch fails."""
    lines, models = [], None
    for line in header_text.splitlines():
        match = LIB.match(line) or INCLUDE.match(line)
        if match and Path(match.group(2) if match.re is LIB else match.group(1)).suffix == ".lib":
            path = Path(match.group(2) if match.re is LIB else match.group(1))
            if models is None:
                models = path.parent
                copy_models(models, Path(folder))
            elif path.parent != models:
                raise MismatchError(f"model libraries in two folders: {models}, {path.parent}")
            line = line.replace(str(path), str(Path(folder) / path.name))
        lines.append(line)
    if models is None or "_mismatch" not in header_text:
        raise MismatchError("the header draws no mismatch; run with --samples")
    return "\n".join(lines) + "\n"


def copy_models(source, folder):
    """Every model file of source in folder, those with mismatch rewritten.

    The copies name the files they include by absolute path, because
    ngspice looked for a library's relative includes in the folder of the
    kit's bond-pad file, which the header includes, and so read the kit's
    own models."""
    folder.mkdir(parents=True, exist_ok=True)
    keys = {}
    relative = re.compile(r'^(\s*\.include\s+)"?([^\s"/][^\s"]*)"?', re.IGNORECASE | re.MULTILINE)
    for path in sorted(source.iterdir()):
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        if SWITCH in text:
            text, found = fixed_models(text)
            keys.update(found)
        text = relative.sub(lambda match: f'{match.group(1)}"{folder.resolve() / match.group(2)}"', text)
        (folder / path.name).write_text(text)
    for model in MOS | {"rppd", "rhigh"}:
        kind = "mos" if model in MOS else "resistor"
        if sorted(keys.get(model, [])) != sorted(DRAWS[kind]):
            raise MismatchError(f"{model} draws {keys.get(model)}, expected {list(DRAWS[kind])}")
