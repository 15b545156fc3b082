#!/usr/bin/env python3
# ============================================================================
# layout_plot.py    PNG of a GDS cell in the kit's colours
# ============================================================================
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers left out of the picture: marker, boundary and text-only layers
HIDDEN = {(189, 4), (189, 0), (44, 0), (14, 0), (111, 0), (28, 0), (52, 0), (7, 0)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(layers))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()

    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype not in (0, 25):
            node.visible = False

    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(args.width * box.height() / box.width())
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
