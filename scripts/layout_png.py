#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py : generates the layout PNG of cellarray
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Activ, NWell, Metal3 to TopMetal1 and MIM, by GDS layer and datatype
SHOWN = {(1, 0), (31, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def main():
    parser = argparse.ArgumentParser(description="render a GDS top cell to PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="cellarray")
    parser.add_argument("--width", type=int, default=900, help="pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="area in um; the whole cell by default")
    args = parser.parse_args()

    layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)
    layout = view.cellview(0).layout()
    if not layout.has_cell(args.cell):
        sys.exit(f"error: {args.gds} has no cell {args.cell}")
    view.select_cell(layout.cell(args.cell).cell_index(), 0)
    view.max_hier()

    # show the main drawn layers only, so that markers and implants stay hidden
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    if args.window:
        box = db.DBox(*args.window)
    else:
        box = layout.cell(args.cell).dbbox()
    view.zoom_box(box)
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
