#!/usr/bin/env python3
# ============================================================================
# resistor_layers.py    EXTBlock that Magic leaves out over poly resistors
# ============================================================================
# Magic writes rppd and rhigh without EXTBlock (111/0). It is added in place
# over every resistor body and its contact heads. An rhigh also needs nSD
# (7/0) equal to its pSD, and the flat GDS no longer tells it from an rppd,
# so --rhigh marks every resistor of the cell as an rhigh. The script stops
# on a resistor cell named rhigh, which a hierarchical GDS would still hold.
import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
POLYRES = (128, 0)

ENCLOSURE = 0.18  # Rppd.d, and the pSD of an rhigh
CLOSE = 0.4  # EXTB.b is 0.31, so narrower gaps between units are filled


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--rhigh", action="store_true", help="every resistor is an rhigh")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    if any(cell.name.startswith("rhigh") for cell in layout.each_cell()):
        sys.exit(f"{args.gds}: holds an rhigh, which also needs nSD")
    cell = layout.top_cell()

    def region(pair):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pair)))

    def dbu(um):
        return round(um / layout.dbu)

    body = region(POLYRES)
    poly = (region(GATPOLY) + body).merged().interacting(body)
    block = poly.sized(dbu(ENCLOSURE)).sized(dbu(CLOSE / 2)).sized(-dbu(CLOSE / 2))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    if args.rhigh:
        if body.is_empty():
            sys.exit(f"{args.gds}: --rhigh given, but the cell holds no resistor")
        cell.shapes(layout.layer(*NSD)).insert(poly.sized(dbu(ENCLOSURE)).merged())
    layout.write(args.gds)


if __name__ == "__main__":
    main()
