# ============================================================================
# stages.py    node voltages carried from one transient to the next
# ============================================================================
import re
from pathlib import Path

from measure import spice

STATE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
MISSING = re.compile(r"IC on non-existent node\s*-\s*(\S+)", re.IGNORECASE)

# Fixture nodes that a source sets in every stage
DRIVEN = re.compile(r"^xbench\.(avdd|dvdd|sig|[a-z0-9_]+_drive|xiref\.irefs)$")

# Nets of the sequencer's outputs, at the fixture level when the analog part
# runs alone and inside apf when the sequencer runs
SEQUENCER_OUTPUTS = ("en_core", "cap_on", "out_on")
HELD_LEVEL = 0.05


class StageError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def read_state(path):
    """Node voltages of a file that ngspice's wrnodev wrote."""
    path = Path(path)
    if not path.exists():
        raise StageError(f"no state file {path}")
    state = {}
    for line in path.read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = STATE.match(text)
        if not match:
            raise StageError(f"{path}: unreadable line: {text}")
        state[match.group(1).lower()] = float(match.group(2))
    if not state:
        raise StageError(f"{path}: no node voltages")
    return state


# ---------------------------------------------------------------- renaming
def analog_to_macro(node):
    """The name of an analog-part node once the sequencer runs too."""
    if node.startswith("xbench.xana."):
        return "xbench.xdut." + node[len("xbench."):]
    if node in {f"xbench.{net}" for net in SEQUENCER_OUTPUTS}:
        return "xbench.xdut." + node[len("xbench."):]
    return node


def macro_to_analog(node):
    """The name of a macro node once the analog part runs alone, or None
    for the sequencer's own nodes."""
    if node.startswith("xbench.xdut.xseq."):
        return None
    if node.startswith("xbench.xdut."):
        return "xbench." + node[len("xbench.xdut."):]
    return node


def carried(state, rename=None):
    """Node voltages for the next stage: renamed, and without the nodes that
    a source sets there."""
    moved = {}
    for node, volts in state.items():
        name = rename(node) if rename else node
        if name is None or DRIVEN.match(name):
            continue
        moved[name] = volts
    if not moved:
        raise StageError("no node voltage to carry")
    return moved


def need(state, node):
    if node not in state:
        raise StageError(f"no node {node} in the state")
    return state[node]


def ic_lines(state):
    return "".join(f".ic v({node})={volts:.9g}\n" for node, volts in sorted(state.items()))


# ---------------------------------------------------------------- checks
def check_held(state, dvdd):
    """The sequencer's outputs and READY are high where a macro stage hands
    over to the analog part with those outputs held."""
    for node in [f"xbench.xdut.{net}" for net in SEQUENCER_OUTPUTS] + ["ready"]:
        level = need(state, node)
        if abs(level - dvdd) > HELD_LEVEL * dvdd:
            raise StageError(f"{node} at {level:.3f} V when the analog part takes over")


def check_carried(log_text, source="log"):
    """Every carried node must exist in the stage that takes it, because a
    voltage that ngspice drops leaves that node to the operating point."""
    missing = MISSING.findall(log_text)
    if missing:
        raise StageError(f"{source}: {len(missing)} carried nodes do not exist, first {missing[0]}")


def run(deck, folder, name, waves_only=False):
    """Run a stage's deck as spice.run does and check what it carried."""
    found = spice.run(deck, folder, name, waves_only=waves_only)
    check_carried((Path(folder) / f"{name}.log").read_text(), f"{name}.log")
    return found
