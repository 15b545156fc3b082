#!/usr/bin/env python3
# ============================================================================
# netlist_same.py    device-by-device comparison of two SPICE netlists
# ============================================================================
import argparse
import pathlib
import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

# terminals of the primitive elements the leaf netlists use
PRIMITIVE_NODES = {"M": 4, "R": 2, "C": 2, "L": 2, "D": 2}


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- reading
def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        return text.lower()
    number = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    return float(f"{number:.9g}")


def logical_lines(path):
    try:
        raw = pathlib.Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from error
    lines = []
    for number, line in enumerate(raw, 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def device(path, number, line):
    tokens = line.split()
    name = tokens[0]
    kind = name[0].upper()
    positional, params = [], {}
    for token in tokens[1:]:
        key, sep, text = token.partition("=")
        if not sep:
            if params:
                raise NetlistError(f"{path}:{number}: positional field after a parameter: {line}")
            positional.append(token)
        elif not key or not text:
            raise NetlistError(f"{path}:{number}: cannot read parameter {token!r}")
        else:
            params[key.lower()] = value(text)

    if kind == "X":
        if len(positional) < 2:
            raise NetlistError(f"{path}:{number}: subcircuit call without nodes: {line}")
        nodes, model = positional[:-1], [positional[-1].lower()]
    elif kind in PRIMITIVE_NODES:
        count = PRIMITIVE_NODES[kind]
        if len(positional) < count + (1 if kind == "M" else 0):
            raise NetlistError(f"{path}:{number}: too few fields: {line}")
        nodes, model = positional[:count], [value(token) for token in positional[count:]]
    else:
        raise NetlistError(f"{path}:{number}: unknown element {name}")
    return name.upper(), {"kind": kind, "nodes": nodes, "model": model, "params": params}


def read_netlist(path):
    cells = {}
    cell = None
    for number, line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            fields = line.split()
            if cell is not None or len(fields) < 2:
                raise NetlistError(f"{path}:{number}: unexpected .subckt")
            cell = {"pins": [field for field in fields[2:] if "=" not in field], "devices": {}}
            cells[fields[1].lower()] = cell
        elif word == ".ends":
            if cell is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            cell = None
        elif word == ".end":
            break
        elif word.startswith("."):
            raise NetlistError(f"{path}:{number}: cannot read directive {word}")
        elif cell is None:
            raise NetlistError(f"{path}:{number}: device outside a subcircuit: {line}")
        else:
            name, entry = device(path, number, line)
            if name in cell["devices"]:
                raise NetlistError(f"{path}:{number}: device {name} given twice")
            cell["devices"][name] = entry
    if cell is not None:
        raise NetlistError(f"{path}: subcircuit without .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit")
    return cells


# ---------------------------------------------------------------- comparing
def compare(old, new):
    """Differences between two read netlists, one line each."""
    found = []
    for cell in sorted(set(old) | set(new)):
        if cell not in new:
            found.append(f"{cell}: only in the old netlist")
            continue
        if cell not in old:
            found.append(f"{cell}: only in the new netlist")
            continue
        before, after = old[cell], new[cell]
        if before["pins"] != after["pins"]:
            found.append(f"{cell}: pins {' '.join(before['pins'])} became {' '.join(after['pins'])}")
        for name in sorted(set(before["devices"]) | set(after["devices"])):
            was, now = before["devices"].get(name), after["devices"].get(name)
            if now is None:
                found.append(f"{cell}: {name} removed")
            elif was is None:
                found.append(f"{cell}: {name} added")
            else:
                for field in ("kind", "nodes", "model", "params"):
                    if was[field] != now[field]:
                        found.append(f"{cell}: {name} {field} {show(was[field])} became {show(now[field])}")
    return found


def show(item):
    if isinstance(item, dict):
        return " ".join(f"{key}={item[key]:g}" if isinstance(item[key], float) else f"{key}={item[key]}"
                        for key in sorted(item))
    if isinstance(item, list):
        return " ".join(f"{entry:g}" if isinstance(entry, float) else str(entry) for entry in item)
    return str(item)


def pairs(old, new):
    old, new = pathlib.Path(old), pathlib.Path(new)
    if old.is_dir() != new.is_dir():
        raise NetlistError(f"{old} and {new} must both be files or both folders")
    if not old.is_dir():
        return [(old, new)]
    files = sorted(old.glob("*.spice"))
    if not files:
        raise NetlistError(f"{old}: no .spice files")
    return [(path, new / path.name) for path in files]


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare two SPICE netlists device by device")
    parser.add_argument("old", help="netlist or folder of netlists")
    parser.add_argument("new", help="netlist or folder of netlists")
    args = parser.parse_args(argv)

    # exit 1 for a difference, 2 for a netlist that cannot be read
    status = 0
    try:
        for old, new in pairs(args.old, args.new):
            after = read_netlist(new)
            differences = compare(read_netlist(old), after)
            if differences:
                status = 1
                for line in differences:
                    print(f"{new.name}: {line}")
            else:
                count = sum(len(cell["devices"]) for cell in after.values())
                print(f"{new.name}: same, {count} devices")
    except NetlistError as error:
        print(f"netlist_same: {error}", file=sys.stderr)
        return 2
    return status


if __name__ == "__main__":
    sys.exit(main())
