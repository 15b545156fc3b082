#!/usr/bin/env python3
# ============================================================================
# layout_rules.py    latch-up and wide-metal spacing checks of a GDS
# ============================================================================
"""Check LU.b and the wide-line spacing rules of IHP SG13G2 on a flat GDS cell."""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

KIT_TECH = "ihp-sg13g2/libs.tech/klayout/tech"
LAYER_MAP = KIT_TECH + "/sg13g2.map"
LAYER_PROPERTIES = KIT_TECH + "/sg13g2.lyp"

LATCHUP_LIMIT = 20.0
DISK_POINTS = 128
DISTANCE_STEP = 0.005
PLACES_SHOWN = 10

# Wide-line spacing rules of the kit (layout rules 5.16, 5.17 and 5.25)
#   M1.e    "Min. space of Metal1 lines if, at least one line is wider than
#            0.3 um and the parallel run is more than 1.0 um" is 0.22 um
#   M1.f    the same for lines wider than 10.0 um over a run of 10.0 um, 0.6 um
#   Mn.e    "Min. space of Metal(n) lines if, at least one line is wider than
#            0.39 um and the parallel run is more than 1.0 um" is 0.24 um
#   Mn.f    the same for lines wider than 10.0 um over a run of 10.0 um, 0.6 um
#   TM2.bR  "Min. space of TopMetal2 lines if, at least one line is wider than
#            5.0 um and the parallel run is more than 50.0 um (Not checked
#            within IND regions)" is 5 um
# TM2.bR is a recommended rule in the kit, and it fails this check all the same.
#               rule      layer       wider   run space
WIDE_RULES = [("M1.e",   "Metal1",      0.3,  1.0, 0.22),
              ("M1.f",   "Metal1",     10.0, 10.0,  0.6),
              ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
              ("M2.f",   "Metal2",     10.0, 10.0,  0.6),
              ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
              ("M3.f",   "Metal3",     10.0, 10.0,  0.6),
              ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
              ("M4.f",   "Metal4",     10.0, 10.0,  0.6),
              ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
              ("M5.f",   "Metal5",     10.0, 10.0,  0.6),
              ("TM2.bR", "TopMetal2",   5.0, 50.0,  5.0)]

FRONT_LAYERS = [("Activ", "drawing"), ("pSD", "drawing"), ("nSD", "block"),
                ("NWell", "drawing"), ("PWell", "block"), ("DigiSub", "drawing"),
                ("Cont", "drawing"), ("IND", "drawing")]


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit layer table
# ----------------------------------------------------------------------------
def read_layer_map(path):
    """Drawing layer of every name in the kit's stream layer map."""
    layers = {}
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 4 or line.startswith("#"):
                    continue
                name, purposes, layer, datatype = fields
                if "NET" in purposes.split(",") and layer.isdigit() and datatype.isdigit():
                    layers[(name, "drawing")] = (int(layer), int(datatype))
    except OSError as error:
        raise RuleError(f"cannot read the kit layer map {path}: {error.strerror}") from error
    if not layers:
        raise RuleError(f"the kit layer map {path} names no drawing layer")
    return layers


def read_layer_properties(path):
    """Layer of every name.purpose in the kit's KLayout layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise RuleError(f"cannot read the kit layer properties {path}: {error.strerror}") from error
    except ElementTree.ParseError as error:
        raise RuleError(f"the kit layer properties {path} are not XML: {error}") from error
    layers = {}
    for entry in root.iter("properties"):
        name = entry.findtext("name") or ""
        source = re.fullmatch(r"\s*(\d+)/(\d+)\s*", entry.findtext("source") or "")
        if "." in name and source:
            layers[tuple(name.split(".", 1))] = (int(source[1]), int(source[2]))
    return layers


def kit_layers(pdk_root):
    """GDS layer and datatype of every layer the checks use.

    The stream layer map of the kit lists only the metal and via layers, so
    the front-end layers come from the kit's layer properties. Where both
    name a layer they must agree.
    """
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit layer map cannot be found")
    stream = read_layer_map(os.path.join(pdk_root, LAYER_MAP))
    properties = read_layer_properties(os.path.join(pdk_root, LAYER_PROPERTIES))

    wanted = FRONT_LAYERS + sorted({(rule[1], "drawing") for rule in WIDE_RULES})
    layers = {}
    for key in wanted:
        found = stream.get(key, properties.get(key))
        if found is None:
            raise RuleError(f"the kit layer tables have no {'.'.join(key)} layer")
        if key in stream and key in properties and stream[key] != properties[key]:
            raise RuleError(f"the kit layer map and layer properties disagree on {key[0]}")
        layers[key] = found
    return layers


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def read_layout(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0].replace(f": {path}", "")
        raise RuleError(f"cannot read {path}: {message}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops)[:8])
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --cell")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(box, dbu):
    return (f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to "
            f"({um(box.right, dbu)}, {um(box.top, dbu)})")


class Verdict:
    def __init__(self, rule, subject, figure, passed, places=()):
        self.rule = rule
        self.subject = subject
        self.figure = figure
        self.passed = passed
        self.places = list(places)

    def lines(self, limit=None):
        shown = self.places if limit is None else self.places[:limit]
        lines = [f"{self.rule:<8}{self.subject:<42}{self.figure:<46}"
                 f"{'PASS' if self.passed else 'FAIL'}"]
        lines += [" " * 8 + text for text in shown]
        if len(shown) < len(self.places):
            lines.append(" " * 8 + f"and {len(self.places) - len(shown)} more")
        return lines


# ----------------------------------------------------------------------------
# LU.b latch-up
# ----------------------------------------------------------------------------
# Layout rule 7.2 LU.b: "Max. space from any portion of N+Activ inside PWell
# to an pSD-PWell tie" is 20 um. The layers follow the common derivations of
# the kit's KLayout DRC deck. N+ active is Activ not under pSD or nSD.block,
# and the p-well is all but NWell, PWell.block and the 1 nm edge of DigiSub.
# The deck does not take the nBuLay-isolated p-wells out, so they count as
# p-well here too. The deck calls every pSD active in the p-well a tie, and
# this check also asks that the tie carries a Cont.
def disk(radius):
    """Polygon inside the circle of that radius, in database units."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def beyond(nplus, ties, distance):
    return nplus - ties.minkowski_sum(disk(max(distance, 1)))


def latchup(layout, cell, layers):
    dbu = layout.dbu

    def get(name, purpose="drawing"):
        return flat_region(layout, cell, layers[(name, purpose)])

    activ = get("Activ")
    psd = get("pSD")
    digisub = get("DigiSub")
    digisub_edge = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    no_pwell = get("NWell") + get("PWell", "block") + digisub_edge
    nplus = (activ - psd - get("nSD", "block") - no_pwell).merged()
    ties = ((activ & psd) - no_pwell).overlapping(get("Cont"))

    subject = "N+ active in p-well to a tie"
    if nplus.is_empty():
        return Verdict("LU.b", subject, "nothing to judge (no N+ active in p-well)", True)
    if ties.is_empty():
        places = [f"N+ without a tie at {place(polygon.bbox(), dbu)}" for polygon in nplus.each()]
        return Verdict("LU.b", subject, "no contacted substrate tie", False, places)

    # Worst distance by bisection on the tie grown by a disk. The disk lies
    # inside its circle, so the distance reads up to 0.03 % long.
    limit = round(LATCHUP_LIMIT / dbu)
    far = beyond(nplus, ties, limit).merged()
    if far.is_empty():
        low, high = 0, limit
    else:
        reach = (nplus + ties).bbox()
        diagonal = math.hypot(reach.width(), reach.height())
        low, high = limit, math.ceil(diagonal / math.cos(math.pi / DISK_POINTS)) + 1
    step = max(1, round(DISTANCE_STEP / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle

    figure = f"worst {high * dbu:.2f} um  limit {LATCHUP_LIMIT:g} um"
    places = [f"N+ beyond {LATCHUP_LIMIT:g} um at {place(polygon.bbox(), dbu)}"
              for polygon in far.each()]
    return Verdict("LU.b", subject, figure, far.is_empty(), places)


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
# The wide part of a layer is what survives an opening by half the width, as
# in the kit's deck. The deck then runs metal.sep(wide), where each wide edge
# lies on a metal edge that shields it, so two wide lines facing each other
# are not flagged. The check is split here into wide to wide and narrow to
# wide to keep the two inputs apart. Narrow metal between two wide lines does
# not shield them from each other in the first half, which on Metal1 can add
# a marker beside one that the narrow line raises itself.
def wide_spacing(layout, cell, layers, rule):
    name, layer_name, wider, run, space = rule
    dbu = layout.dbu
    subject = f"{layer_name} over {wider:g} um wide, run over {run:g} um"

    metal = flat_region(layout, cell, layers[(layer_name, "drawing")])
    lines = metal
    if layer_name == "TopMetal2":
        lines = metal - flat_region(layout, cell, layers[("IND", "drawing")])
    half = round(wider / 2 / dbu)
    wide = lines.sized(-half).sized(half) & lines
    if metal.is_empty():
        return Verdict(name, subject, f"nothing to judge (no {layer_name})", True)
    if wide.is_empty():
        return Verdict(name, subject, f"nothing to judge (no line over {wider:g} um)", True)

    distance = round(space / dbu)
    projection = round(run / dbu) + 1
    pairs = wide.space_check(distance, min_projection=projection)
    pairs += (metal - wide).separation_check(
        wide, distance, min_projection=projection,
        zero_distance_mode=db.Region.NeverIncludeZeroDistance)

    markers = pairs.polygons().merged()
    places = []
    for marker in markers.each():
        box = marker.bbox()
        least = min(pair.distance() for pair in pairs.each() if pair.bbox().touches(box))
        places.append((least, f"space {um(least, dbu)} um at {place(box, dbu)}"))
    places.sort(key=lambda item: item[0])

    figure = f"violations {len(places)}"
    if places:
        figure += f"  least {um(places[0][0], dbu)} um"
    figure += f"  limit {space:g} um"
    return Verdict(name, subject, figure, not places, [text for _, text in places])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def check(path, cell_name=None, pdk_root=None):
    layers = kit_layers(pdk_root)
    layout, cell = read_layout(path, cell_name)
    verdicts = [latchup(layout, cell, layers)]
    verdicts += [wide_spacing(layout, cell, layers, rule) for rule in WIDE_RULES]
    return cell.name, verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--report", help="file for the full list of violations")
    arguments = parser.parse_args(argv)

    try:
        cell_name, verdicts = check(arguments.gds, arguments.cell, os.environ.get("PDK_ROOT"))
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    failed = [verdict.rule for verdict in verdicts if not verdict.passed]
    header = [f"layout_rules: {arguments.gds}, cell {cell_name}"]
    footer = [f"layout_rules: {'FAIL ' + ' '.join(failed) if failed else 'PASS'}"]
    shown = [line for verdict in verdicts for line in verdict.lines(PLACES_SHOWN)]
    print("\n".join(header + shown + footer))

    if arguments.report:
        full = [line for verdict in verdicts for line in verdict.lines()]
        try:
            with open(arguments.report, "w", encoding="utf-8") as handle:
                handle.write("\n".join(header + full + footer) + "\n")
        except OSError as error:
            print(f"layout_rules: error: cannot write {arguments.report}: {error.strerror}",
                  file=sys.stderr)
            return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
