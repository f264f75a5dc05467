"""Render a GDS of the slice to a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# NWell, Activ, GatPoly, Cont, Metal1 to Metal5 and their vias
SHOWN = {(31, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)}


def render(gds, png, width, height, cell=None, turn=False):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout.py: no layout at {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"layout.py: {gds} has no cell {cell}")
    if turn:
        # a column lies better on a page turned on its side, bottom to the left
        shown = layout.create_cell("shown")
        shown.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R270)))
        top = shown
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.cellview(index).cell = top
    view.load_layer_props(layer_file)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--height", type=int, default=1200)
    parser.add_argument("--turn", action="store_true")
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width, args.height, args.cell, args.turn)


if __name__ == "__main__":
    sys.exit(main())
