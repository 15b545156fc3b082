# ============================================================================
# noise_parts.py    noise of each schematic device from .noise vectors
# ============================================================================
import re
from collections import namedtuple

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
CAPACITOR_MODELS = ("cap_cmim",)

# Terminals that must agree one to one, and the pair that may be swapped.
SHAPES = {
    "mos":       ((1, 3), (0, 2)),
    "resistor":  ((2,), (0, 1)),
    "capacitor": ((), (0, 1)),
    "primitive": ((), (0, 1)),
}
TERMINALS = {"mos": 4, "resistor": 3, "capacitor": 2}

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

# share of the total noise power by which the device powers may miss it
SUM_TOLERANCE_PCT = 1.0

# a total against the sum of its parts, in power
PART_TOLERANCE = 1e-3

Device = namedtuple("Device", "name model kind nets size params")
Matching = namedtuple("Matching", "found kinds dummies ties")
Share = namedtuple("Share", "name cell kind power parts")


class NoiseError(ValueError):
    pass


# ---------------------------------------------------------------- netlists
def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NoiseError(f"unreadable number: {text}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def rounded(value):
    """A size to six digits, so that 61.64u and 61.64e-6 compare equal."""
    return float(f"{value:.6g}")


def statements(text):
    """Words of every statement, continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+" or words[0].startswith("+"):
            if not joined:
                raise NoiseError(f"continuation without a statement: {line.strip()}")
            joined[-1].extend(word for word in [words[0][1:]] + words[1:] if word)
        else:
            joined.append(words)
    return joined


def read_device(words):
    """One device line as a Device, or None for a capacitor element, which
    makes no noise."""
    name = words[0]
    letter = name[0].lower()
    if letter == "c":
        return None
    if letter == "r":
        if len(words) < 4:
            raise NoiseError(f"{name}: resistor without two nets and a value")
        value = rounded(number(words[3]))
        return Device(name, "r", "primitive", tuple(words[1:3]), (value,), (("r", value),))
    if letter != "x":
        raise NoiseError(f"{name}: not a kit device, resistor or capacitor")

    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    params = dict(word.lower().split("=", 1) for word in words[len(positional):] if "=" in word)
    model = positional[-1].lower()
    nets = tuple(positional[1:-1])
    if model in MOS_MODELS:
        kind, keys = "mos", ("l",)
    elif model in RESISTOR_MODELS:
        kind, keys = "resistor", ("w", "l", "b")
        params.setdefault("b", "0")
    elif model in CAPACITOR_MODELS:
        kind, keys = "capacitor", ("w", "l")
    else:
        raise NoiseError(f"{name}: unknown model {positional[-1]}")
    if len(nets) != TERMINALS[kind]:
        raise NoiseError(f"{name}: {model} with {len(nets)} terminals")
    missing = [key for key in keys if key not in params]
    if missing:
        raise NoiseError(f"{name}: {model} without {', '.join(missing)}")
    return Device(name, model, kind, nets, tuple(rounded(number(params[key])) for key in keys),
                  tuple(sorted(params.items())))


def cell_devices(text, cell):
    """Noisy devices of one subcircuit: MOS, kit resistors and capacitors,
    and resistor elements."""
    devices = []
    inside = False
    count = 0
    for words in statements(text):
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            count += inside
        elif head == ".ends":
            inside = False
        elif inside and not head.startswith("."):
            device = read_device(words)
            if device:
                devices.append(device)
    if count != 1:
        raise NoiseError(f"subcircuit {cell} defined {count} times")
    return devices


# ---------------------------------------------------------------- matching
def is_dummy(device):
    """Drain on source, or both ends of a resistor or capacitor on one net."""
    first, second = SHAPES[device.kind][1]
    return device.nets[first].lower() == device.nets[second].lower()


def likeness(device):
    fixed, pair = SHAPES[device.kind]
    nets = [net.lower() for net in device.nets]
    return (device.kind, device.model, device.params, tuple(nets[k] for k in fixed),
            frozenset(nets[k] for k in pair))


def merged(devices):
    """Schematic devices alike in model, nets and every parameter, joined
    under one name (XCM1+XCM2), since no extraction can tell them apart."""
    groups = {}
    for device in devices:
        groups.setdefault(likeness(device), []).append(device)
    return [group[0]._replace(name="+".join(device.name for device in group))
            for group in groups.values()]


def fits(device, target, binding, named):
    """Net bindings under which an extracted device is the schematic device
    'target', one for each order of its swappable pair that fits.

    A net of the extracted cell that also names a schematic net stands for
    that net. Any other net may stand for one schematic net that no other
    net stands for."""
    if (device.kind, device.model, device.size) != (target.kind, target.model, target.size):
        return []
    fixed, pair = SHAPES[device.kind]
    ours = [net.lower() for net in device.nets]
    theirs = [net.lower() for net in target.nets]
    images = set(binding.values())
    options = []
    for order in (pair, pair[::-1]):
        new = {}
        fitting = True
        for mine, their in zip(fixed + pair, fixed + order):
            net, image = ours[mine], theirs[their]
            if net in named:
                fitting = net == image
            elif net in binding:
                fitting = binding[net] == image
            elif net in new:
                fitting = new[net] == image
            else:
                fitting = image not in named and image not in images and image not in new.values()
                new[net] = image
            if not fitting:
                break
        if fitting and new not in options:
            options.append(new)
    return options


def describe(device):
    return f"{device.name} {device.model} {' '.join(device.nets)}"


def match(schematic, extracted, cell="cell"):
    """The schematic device of every extracted device of one cell.

    Devices are matched by model, size (L of a MOS device, W and L of a unit)
    and nets, with drain and source, or the two ends, in either order. Nets
    that the extraction named after no schematic net are bound one at a time
    wherever a single schematic device fits. An extracted device that fits no
    schematic device, or several, fails the match, as does a schematic device
    left without one. Dummies (drain on source) and resistor elements to
    ground, the ties that sign-off puts on floating nodes, are kept apart."""
    targets = merged([device for device in schematic if device.kind != "primitive" or "0" not in device.nets])
    targets = [device for device in targets if not is_dummy(device)]
    schematic_nets = {net.lower() for device in targets for net in device.nets}

    dummies, ties, pending = [], [], []
    for device in extracted:
        if device.kind == "primitive" and "0" in device.nets:
            ties.append(device.name)
        elif is_dummy(device):
            dummies.append(device.name)
        else:
            pending.append(device)
    named = {net.lower() for device in pending for net in device.nets} & schematic_nets

    binding, found = {}, {}
    progress = True
    while progress:
        progress = False
        for device in list(pending):
            options = [(target, new) for target in targets for new in fits(device, target, binding, named)]
            if len({target.name for target, _ in options}) != 1:
                continue
            found[device.name] = options[0][0]
            if len(options) == 1:
                binding.update(options[0][1])
            pending.remove(device)
            progress = True

    problems = []
    for device in pending:
        names = sorted({target.name for target in targets if fits(device, target, binding, named)})
        if names:
            problems.append(f"{cell}: {describe(device)} fits {len(names)} schematic devices ({', '.join(names)})")
        else:
            problems.append(f"{cell}: {describe(device)} fits no schematic device")
    for name, target in found.items():
        device = next(device for device in extracted if device.name == name)
        if not fits(device, target, binding, named):
            problems.append(f"{cell}: {describe(device)} no longer fits {target.name} once the nets are bound")
    used = {target.name for target in found.values()}
    problems += [f"{cell}: schematic device {target.name} has no extracted device"
                 for target in targets if target.name not in used]
    if problems:
        raise NoiseError("\n".join(problems))
    return Matching({name: target.name for name, target in found.items()},
                    {target.name: target.kind for target in targets}, dummies, ties)


# ---------------------------------------------------------------- vectors
def read_raw(text, source="raw"):
    """Vector names and the values of every point of an ASCII rawfile.

    Names stand on their own lines, so those with spaces survive."""
    lines = text.splitlines()

    def field(key):
        for line in lines:
            if line.startswith(key + ":"):
                return line.split(":", 1)[1].strip()
        raise NoiseError(f"{source}: no '{key}' line")

    try:
        count = int(field("No. Variables"))
        points = int(field("No. Points"))
    except ValueError as err:
        raise NoiseError(f"{source}: unreadable header: {err}") from err
    if field("Flags") != "real":
        raise NoiseError(f"{source}: not a real plot")
    try:
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError as err:
        raise NoiseError(f"{source}: no Variables or Values line") from err
    if values_at - start != count:
        raise NoiseError(f"{source}: {values_at - start} variable lines for {count} variables")

    names = []
    for index, line in enumerate(lines[start:values_at]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] or fields[1] != str(index) or not fields[2] or not fields[3]:
            raise NoiseError(f"{source}: unreadable variable line: {line.strip()}")
        names.append(fields[2])

    body = [line for line in lines[values_at + 1:] if line.strip()]
    if len(body) != count * points:
        raise NoiseError(f"{source}: {len(body)} value lines for {points} points of {count} variables")
    values = []
    for point in range(points):
        block = body[point * count:(point + 1) * count]
        first = block[0].split()
        if len(first) != 2 or first[0] != str(point):
            raise NoiseError(f"{source}: unreadable first line of point {point}: {block[0].strip()}")
        texts = [first[1]] + [line.strip() for line in block[1:]]
        try:
            values.append([float(value) for value in texts])
        except ValueError as err:
            raise NoiseError(f"{source}: point {point}: {err}") from err
    return names, values


def device_totals(names, values):
    """Output noise density of every device, from its total vector.

    A device's parts (onoise_DEVICE_idid and the like) are left out of the
    sum, and their power must come to the total's."""
    indices = {}
    for index, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            indices.setdefault(name[len("onoise_"):], []).append(index)

    totals, parts = {}, {}
    for device, where in indices.items():
        owner = next((device[:cut] for cut in range(len(device)) if device[cut] == "_" and device[:cut] in indices), None)
        if owner is None:
            if len(where) != 1:
                raise NoiseError(f"vector onoise_{device} appears {len(where)} times")
            totals[device] = values[where[0]]
        else:
            parts.setdefault(owner, []).extend(values[index] for index in where)
    if not totals:
        raise NoiseError("no device noise vectors")

    for device, densities in parts.items():
        total = totals[device] ** 2
        power = sum(density ** 2 for density in densities)
        if abs(power - total) > PART_TOLERANCE * total + 1e-40:
            raise NoiseError(f"{device}: parts come to {power ** 0.5:.4g}, total {totals[device]:.4g}")
    return totals


def vector_path(device):
    """Instance path of a noise vector's device (n.xdut.xcore.x9.nsg13_hv_nmos
    is xdut, xcore, x9, nsg13_hv_nmos); ngspice puts the letter of the inner
    device in front of a path."""
    fields = device.lower().split(".")
    return fields[1:] if len(fields) > 1 else fields


# ---------------------------------------------------------------- sums
def by_device(totals, instances, matchings, top="xdut"):
    """Noise power of each schematic device, its fingers' powers summed.

    instances maps each instance below 'top' to its cell, and matchings each
    cell to its Matching. Devices outside 'top' are the bench's own and are
    summed by their first instance."""
    shares = {}

    def add(name, cell, kind, density):
        old = shares.get(name, Share(name, cell, kind, 0.0, 0))
        shares[name] = old._replace(power=old.power + density ** 2, parts=old.parts + 1)

    for device, density in totals.items():
        path = vector_path(device)
        if path[0] != top:
            add(path[0], "bench", "bench", density)
            continue
        if len(path) < 3 or path[1] not in instances:
            raise NoiseError(f"{device}: no instance of a cell in its path")
        instance, element = path[1], path[2]
        cell = instances[instance]
        matching = matchings[cell]
        found = {name.lower(): target for name, target in matching.found.items()}
        if element in found:
            target = found[element]
            add(f"{top}.{instance}.{target}", cell, matching.kinds[target], density)
        elif element in {name.lower() for name in matching.dummies}:
            add(f"{top}.{instance} dummies", cell, "dummy", density)
        elif element in {name.lower() for name in matching.ties}:
            add(f"{top}.{instance} floating-node ties", cell, "tie", density)
        else:
            raise NoiseError(f"{device}: {element} is no device of {cell}")
    return list(shares.values())


def ranked(shares):
    return sorted(shares, key=lambda share: (-share.power, share.name))


def percentages(shares, total_density):
    """Share of the total output noise power of every device, in percent, and
    their sum, which must come to 100 %."""
    total = total_density ** 2
    if total <= 0:
        raise NoiseError(f"total output noise {total_density:g}")
    percent = {share.name: 100 * share.power / total for share in shares}
    whole = sum(percent.values())
    if abs(whole - 100) > SUM_TOLERANCE_PCT:
        raise NoiseError(f"device shares come to {whole:.2f} % of the total")
    return percent, whole
