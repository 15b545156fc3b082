#!/usr/bin/env python3
# ============================================================================
# offset_pairs.py    output offset of each matched group alone
# ============================================================================
import argparse
import os
import re
import statistics
import sys
from pathlib import Path

from measure import loops, mismatch, spice

ROOT = Path(__file__).resolve().parents[1]
OFFSET_DECK = ROOT / "benches" / "offset.sp"
FIXTURE = ROOT / "benches" / "fixture.spice"
TOP_LEVELS = (ROOT / "spice" / "apf_analog.spice", ROOT / "spice" / "apf.spice")
CELLS = ("biasgen", "vcmref", "dccii", "outbuf", "holdsw", "captrim", "lvshift")
RESULTS = "vos.figures"
FIGURE_NAME = re.compile(r"^vos_(\w+)_mv$")

# ---------------------------------------------------------------- groups
# Each group is a set that the layout matches or that sets one current, so
# its spread is one figure a designer can act on. The copies go together
# with their cascodes because e = dkN + dkP/2 couples all four, and the VCX
# diode MBD is grouped with its source MB, its cascode MBC and its resistor
# RB, because together they only set VCX. R1 and R2 are the five units of
# one row. Clamps, the lead branch and the capacitors carry no DC current
# and are kept together as a check that they add nothing. The buffer is
# split into its follower, whose VSG is OUT less Z, and the mirrors that set
# the follower's current. The bias cell is split by line, and the VCM
# reference into its string and its follower with the replica diodes that it
# matches. The level shifters, hold switch and trim switches share one group
# and the bench's own IREF mirror has one, so the groups cover every device
# of the deck.
GROUPS = {
    "input_follower": ("M0 and its sink MS0", {"dccii": ["M0", "MS0"]}),
    "xn_source":      ("MI1N and MI1NC", {"dccii": ["MI1N", "MI1NC"]}),
    "xp_source":      ("MI1P and MI1PC", {"dccii": ["MI1P", "MI1PC"]}),
    "x_followers":    ("MM1N vs MM1P", {"dccii": ["MM1N", "MM1P"]}),
    "x_sinks":        ("MI2N vs MI2P", {"dccii": ["MI2N", "MI2P"]}),
    "copies":         ("MM2N MM3N MM2P MM3P with their cascodes",
                       {"dccii": ["MM2N", "MM3N", "MM2P", "MM3P", "MM2NC", "MM3NC", "MM2PC", "MM3PC"]}),
    "copy_resistors": ("RS2N RS3N RS2P RS3P", {"dccii": ["RS2N", "RS3N", "RS2P", "RS3P"]}),
    "z_source":       ("MZ and MZC", {"dccii": ["MZ", "MZC"]}),
    "vcx_bias":       ("MB, MBC, MBD and RB", {"dccii": ["MB", "MBC", "MBD", "RB"]}),
    "r1_r2":          ("R1 and R2", {"dccii": ["R1", "R2A", "R2B", "R2C", "R2D"]}),
    "dccii_rest":     ("clamps, lead branch, capacitors",
                       {"dccii": ["MCLN", "MCLPD", "MCLB", "RLEAD", "CLEAD", "CCN", "CCP", "CVX"]}),
    "buffer_follower": ("outbuf MFOLLOW", {"outbuf": ["MFOLLOW"]}),
    "buffer_top":     ("outbuf MTOP, MTOPDIODE, MFEED", {"outbuf": ["MTOP", "MTOPDIODE", "MFEED"]}),
    "buffer_shunt":   ("outbuf MDIODE, MSHUNT, RBREAK", {"outbuf": ["MDIODE", "MSHUNT", "RBREAK"]}),
    "buffer_sink":    ("outbuf MSINK", {"outbuf": ["MSINK"]}),
    "buffer_switches": ("outbuf release switches and clamps",
                        {"outbuf": ["MFEEDSW", "MSINKSW", "MPULL", "MCLAMPM", "MCLAMPT"]}),
    "bias_nmos":      ("biasgen M0, M1, M3", {"biasgen": ["M0", "M1", "M3"]}),
    "bias_pmos":      ("biasgen M2, M4", {"biasgen": ["M2", "M4"]}),
    "bias_cascode":   ("biasgen M5, M6", {"biasgen": ["M5", "M6"]}),
    "bias_switches":  ("biasgen MSW and clamps", {"biasgen": ["MSW", "MCL1", "MCL2", "MCL3", "MCL4"]}),
    "vcm_string":     ("vcmref RT0, RT1, RB0, RB1, MSW", {"vcmref": ["RT0", "RT1", "RB0", "RB1", "MSW"]}),
    "vcm_follower":   ("vcmref MF, MS, MD1, MD2, CD", {"vcmref": ["MF", "MS", "MD1", "MD2", "CD"]}),
    "vcm_filter":     ("vcmref RF0 to RF44, CF, MFS, MCLF",
                       {"vcmref": [f"RF{unit}" for unit in range(45)] + ["CF", "MFS", "MCLF"]}),
    "switches":       ("level shifters, hold and trim switches",
                       {"lvshift": "*", "holdsw": "*", "captrim": "*"}),
    "iref_bench":     ("the bench's IREF mirror", {"bench_iref": ["IREFD", "IREFO"]}),
}
MEMBERS = {name: cells for name, (_, cells) in GROUPS.items()}


# ---------------------------------------------------------------- netlists
def offset_body():
    """Sources and instance of the offset deck, without its title, includes
    and control block."""
    lines, includes = [], 0
    for line in OFFSET_DECK.read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            break
        if word.startswith(".include"):
            includes += 1
            continue
        lines.append(line)
    if includes != len(TOP_LEVELS) + 1:
        raise mismatch.MismatchError(f"{OFFSET_DECK.name}: {includes} includes, expected the two levels and the fixture")
    return "\n".join(lines) + "\n"


def cell_groups(cells_text, fixture_text):
    """{cell: {instance: group}} for every cell with kit devices."""
    found = mismatch.subckts(cells_text)
    found.update(mismatch.subckts(fixture_text))
    groups = {}
    for cell in CELLS:
        schematic_path = ROOT / "build" / "netlist" / f"{cell}.spice"
        schematic = mismatch.subckts(schematic_path.read_text()).get(cell)
        if cell not in found or schematic is None:
            raise mismatch.MismatchError(f"no subcircuit {cell} in the netlist or in {schematic_path}")
        groups[cell] = mismatch.group_of_instances(cell, schematic[0], found[cell][0], MEMBERS)
    bench = found["bench_iref"][0]
    groups["bench_iref"] = mismatch.group_of_instances("bench_iref", bench, bench, MEMBERS)
    return groups


def placed(texts, body, groups):
    """(path, device, group) of every kit device under the deck's top level."""
    definitions = {}
    for text in texts:
        definitions.update(mismatch.subckts(text))
    top = mismatch.subckts(".subckt top\n" + body + ".ends\n")["top"][1]
    found = []

    def walk(path, cell):
        devices, calls = definitions[cell]
        if devices and cell not in groups:
            raise mismatch.MismatchError(f"{cell} has kit devices and no groups")
        for item in devices:
            found.append((f"{path}.{item.name.lower()}", item, groups[cell][item.name]))
        for instance, child in calls:
            if child not in definitions:
                raise mismatch.MismatchError(f"no subcircuit {child}")
            walk(f"{path}.{instance}", child)

    for instance, cell in top:
        walk(instance, cell)
    return found


def probe_lines(devices):
    """Control lines that print every draw of the given devices in full,
    each under the device's index in the deck. Capacitors are left out,
    because their draws cannot be read back and the operating point does
    not see them."""
    lines = ["set numdgt=17"]
    for index, (path, item, _) in devices:
        if item.kind == "cap":
            continue
        inner = f"n{item.model}" if item.kind == "mos" else "nr1"
        for param in mismatch.DRAWS[item.kind]:
            name = f"draw_{index}_{param}"
            lines.append(f"let {name} = @n.{path}.{inner}[{param}]")
            lines.append(f"print {name} >> FIGURES")
    return lines


def deck(header, netlists, body, probes=()):
    control = [".control", "set num_threads=1", "op", *probes,
               "let vos_uv = 1e6*(v(out) - v(in))", "print vos_uv >> FIGURES", ".endc", ".end"]
    includes = [f'.include "{path}"' for path in netlists]
    return "\n".join(["* offset_pairs, one mismatch case", header.rstrip(), *includes,
                      body.rstrip(), *control]) + "\n"


def reversed_devices(text):
    """The netlist with the element lines of every subcircuit in reverse order."""
    out, body = [], None
    for line in text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            out.append(line)
            body = []
        elif head == ".ends":
            out.extend(reversed(body))
            out.append(line)
            body = None
        elif body is not None:
            if head.startswith("."):
                raise mismatch.MismatchError(f"cannot reorder a subcircuit holding {head}")
            body.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- runs
def device_setting(group_of, active, draws):
    """The words that a device line gets in a run of the active groups: its
    own draws where its group is active, mm_ok=0 elsewhere. Dummies (group
    None) are active only with every device."""
    def setting(path, item):
        if item.kind == "cap" or group_of[path] not in active:
            return ["mm_ok=0"]
        return ["mm_ok=1"] + [f"mm_{key}={value:.17g}" for key, value in draws[path].items()]
    return setting


def draws_of(found, devices):
    """{path: {parameter: value}} from a run's printed draws."""
    draws = {}
    for index, (path, item, _) in devices:
        if item.kind == "cap":
            continue
        draws[path] = {param: spice.need(found, f"draw_{index}_{param}", "reference")
                       for param in mismatch.DRAWS[item.kind]}
    return draws


def same_draws(group, found, reference):
    """Every draw of the group's devices is the one of the offset deck."""
    for name, value in found.items():
        if not name.startswith("draw_"):
            continue
        if name not in reference:
            raise spice.SpiceError(f"{group}: {name} missing from the offset deck's run")
        if abs(value - reference[name]) > 1e-12 * max(abs(value), abs(reference[name]), 1e-30):
            raise spice.SpiceError(f"{group}: {name} is {value:.17g} alone and {reference[name]:.17g}"
                                   " in the offset deck")


def sample(settings, seed):
    folder = Path(settings["dir"])
    header = Path(settings["header"]).read_text()
    cells_text = loops.expand(settings["netlist"])
    fixture_text = FIXTURE.read_text()
    top_text = "\n".join(path.read_text() for path in TOP_LEVELS)
    body = offset_body()
    groups = cell_groups(cells_text, fixture_text)
    devices = list(enumerate(placed([cells_text, top_text, fixture_text], body, groups)))
    group_of = {path: group for _, (path, _, group) in devices}

    # offset deck as signoff runs it, with every draw printed
    reference = spice.run(deck(header, [settings["netlist"], *TOP_LEVELS, FIXTURE], body, probe_lines(devices)),
                          folder, "reference")
    draws = draws_of(reference, devices)
    fixed = mismatch.fixed_header(header, folder / "models")

    def run(name, active, probed=(), reverse=False):
        setting = device_setting(group_of, active, draws)
        netlist, top = mismatch.flat_netlist([cells_text, top_text, fixture_text], body, setting)
        if reverse:
            netlist = reversed_devices(netlist)
        path = folder / f"{name}.netlist.spice"
        path.write_text(netlist)
        return spice.run(deck(fixed, [path], top, probe_lines(probed)), folder, name)

    every = set(GROUPS) | {None}
    every_device = run("all", every, devices)
    same_draws("all", every_device, reference)
    if abs(every_device["vos_uv"] - reference["vos_uv"]) > 0.1:
        raise spice.SpiceError(f"every device with its set draws gives {every_device['vos_uv']:.3f} uV and"
                               f" the offset deck {reference['vos_uv']:.3f} uV")
    nominal = run("nominal", set())

    results = {"reference": reference["vos_uv"], "all": every_device["vos_uv"], "nominal": nominal["vos_uv"]}
    for group in GROUPS:
        own = [entry for entry in devices if entry[1][2] == group]
        if not own:
            raise mismatch.MismatchError(f"group {group} has no device in the deck")
        found = run(f"group_{group}", {group}, own)
        same_draws(group, found, reference)
        results[group] = spice.need(found, "vos_uv", group)

    # One group a sample runs again with every subcircuit's lines reversed,
    # so over the samples each group shows that its figure does not depend
    # on where the other groups sit.
    check = list(GROUPS)[(seed - 1) % len(GROUPS)]
    again = run(f"reversed_{check}", {check}, reverse=True)
    if abs(again["vos_uv"] - results[check]) > 1.0:
        raise spice.SpiceError(f"{check}: {again['vos_uv']:.3f} uV with the lines reversed,"
                               f" {results[check]:.3f} uV in order")
    return results


def report(results):
    lines = [f"vos_{name}_mv = {value / 1000:.6f}" for name, value in results.items()]
    nominal = results["nominal"]
    total = sum(results[group] - nominal for group in GROUPS)
    lines.append(f"superposition_error_mv = {(total - (results['all'] - nominal)) / 1000:.6f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- summary over samples
def read_sample(path):
    """{group: vos in mV} of one sample's results file."""
    if not path.exists():
        raise spice.SpiceError(f"no {path}")
    found = {}
    for name, value in spice.figures(path.read_text(), str(path)).items():
        match = FIGURE_NAME.match(name)
        if match:
            found[match.group(1)] = value
    if "all" not in found:
        raise spice.SpiceError(f"{path}: no vos_all_mv")
    return found


def samples(folder):
    """The results of every sample folder, numbered 1 to N without a gap."""
    folders = {}
    for path in Path(folder).iterdir():
        match = re.match(r"^\w+_sample_(\d+)$", path.name)
        if path.is_dir() and match:
            folders[int(match.group(1))] = path
    if len(folders) < 2:
        raise spice.SpiceError(f"{folder}: {len(folders)} sample folders, at least 2 needed")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise spice.SpiceError(f"{folder}: samples {sorted(folders)} are not 1 to {len(folders)}")
    found = [read_sample(folders[number] / RESULTS) for number in sorted(folders)]
    names = set(found[0])
    for number, results in zip(sorted(folders), found):
        if set(results) != names:
            raise spice.SpiceError(f"sample {number} has other groups than sample 1")
    return found


def shares(found):
    """(group, sigma in mV, share of the variance) ranked by sigma, the sigma
    with every device, and the sum of the shares."""
    sigma_all = statistics.stdev([results["all"] for results in found])
    if sigma_all <= 0:
        raise spice.SpiceError("no spread with every device on")
    rows = []
    for group in found[0]:
        if group in ("all", "reference", "nominal"):
            continue
        sigma = statistics.stdev([results[group] for results in found])
        rows.append((group, sigma, sigma ** 2 / sigma_all ** 2))
    rows.sort(key=lambda row: -row[1])
    return rows, sigma_all, sum(row[2] for row in rows)


def summary(folder):
    found = samples(folder)
    rows, sigma_all, total = shares(found)
    labels = {name: label for name, (label, _) in GROUPS.items()}
    print(f"samples = {len(found)}")
    print(f"sigma_all_mv = {sigma_all:.3f}")
    print(f"sigma_reference_mv = {statistics.stdev([results['reference'] for results in found]):.3f}")
    print(f"{'group':<16} {'sigma, mV':>10} {'share':>8}  devices")
    for group, sigma, share in rows:
        print(f"{group:<16} {sigma:>10.3f} {100 * share:>7.1f} %  {labels.get(group, '')}")
    print(f"sum_of_shares_pct = {100 * total:.1f}")


def main():
    parser = argparse.ArgumentParser(prog="offset_pairs")
    parser.add_argument("--summary", metavar="DIR", help="sigma and share of each group over the sample folders")
    args = parser.parse_args()
    if args.summary:
        summary(args.summary)
        return
    settings = spice.corner()
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise spice.SpiceError("no SIGNOFF_SEED; run with --samples")
    text = report(sample(settings, int(seed)))
    (Path(settings["dir"]) / RESULTS).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, mismatch.MismatchError, OSError, ValueError) as err:
        sys.exit(f"offset_pairs: {err}")
