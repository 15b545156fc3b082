#!/usr/bin/env python3
# ============================================================================
# make_cases.py    GDS cases of the layout rule checks
# ============================================================================
"""Write the GDS cases of tests/test_layout_rules.py into a folder."""

import os
import random
import sys

import klayout.db as db

# GDS numbers of the SG13G2 layer table, kept apart from the script's lookup
LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "Cont":      (6, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal4":    (50, 0),
    "TopMetal2": (134, 0),
}


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def tie(self):
        """Contacted substrate tie on (0, 0) to (2, 2)."""
        return self.uncontacted_tie().box("Cont", 0.92, 0.92, 1.08, 1.08)

    def uncontacted_tie(self):
        return self.box("Activ", 0, 0, 2, 2).box("pSD", -0.5, -0.5, 2.5, 2.5)

    def write(self, folder):
        path = os.path.join(folder, self.cell.name + ".gds")
        self.layout.write(path)
        return path


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def cases():
    made = {}

    def case(name):
        made[name] = Case(name)
        return made[name]

    # LU.b
    (case("clean").tie().box("Activ", 7, 0, 9, 2)
     .box("Metal1", 0, 10, 2, 10.5).box("Metal1", 0, 10.8, 2, 11.3)
     .box("Metal2", 0, 20, 2, 20.5).box("Metal2", 0, 20.8, 2, 21.3))
    case("lu_far").tie().box("Activ", 27, 0, 29, 2)
    case("lu_bar").tie().box("Activ", 7, 0, 37, 2)
    (case("lu_nwell").tie().box("Activ", 7, 0, 9, 2)
     .box("NWell", 45, -2, 51, 4).box("Activ", 47, 0, 49, 2))
    case("lu_no_tie").box("Activ", 7, 0, 9, 2)
    case("lu_uncontacted").uncontacted_tie().box("Activ", 7, 0, 9, 2)

    # wide-line spacing
    case("m1_wide").box("Metal1", 0, 0, 2, 0.5).box("Metal1", 0, 0.7, 2, 1.2)
    case("m1_narrow").box("Metal1", 0, 0, 2, 0.2).box("Metal1", 0, 0.4, 2, 0.6)
    case("m2_wide").box("Metal2", 0, 0, 2, 0.5).box("Metal2", 0, 0.73, 2, 0.93)
    case("m2_short_run").box("Metal2", 0, 0, 2, 0.5).box("Metal2", 1.2, 0.73, 3.2, 0.93)
    (case("wide_f").box("Metal1", 0, 0, 15, 12).box("Metal1", 0, 12.5, 15, 24.5)
     .box("Metal4", 0, 0, 15, 12).box("Metal4", 0, 12.5, 15, 24.5))
    (case("tm2").box("TopMetal2", 0, 0, 60, 6).box("TopMetal2", 0, 10, 60, 16)
     .box("TopMetal2", 0, 100, 40, 106).box("TopMetal2", 0, 110, 40, 116))

    # inputs
    case("empty")
    two = case("two_tops")
    two.layout.create_cell("other")
    return made


def write_cases(folder):
    """Write every case and return its path by name."""
    paths = {name: case.write(folder) for name, case in cases().items()}
    paths["garbled"] = os.path.join(folder, "garbled.gds")
    with open(paths["garbled"], "wb") as handle:
        handle.write(random.Random(1).randbytes(4096))
    paths["missing"] = os.path.join(folder, "missing.gds")
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    os.makedirs(sys.argv[1], exist_ok=True)
    for name, path in write_cases(sys.argv[1]).items():
        print(f"{name:<16}{path}")
