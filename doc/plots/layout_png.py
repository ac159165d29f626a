#!/usr/bin/env python3
"""Draws the DCO core's GDS to a PNG in the kit's layer colours.

doc/dco_core_layout.png is made by this script (make layout-png) and is never edited by hand.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# the layers worth seeing at this scale: wells, diffusion, poly, metals 1 to 4 and the MIM
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
WIDTH_PX = 1400


def main():
    if len(sys.argv) != 3:
        print("usage: layout_png.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        print(f"layout_png: no file {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, False)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(colours):
        view.load_layer_props(colours)
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height_px = int(WIDTH_PX * box.height() / box.width())
    view.save_image(png, WIDTH_PX, height_px)
    return 0


if __name__ == "__main__":
    sys.exit(main())
