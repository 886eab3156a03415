# ============================================================================
# picture.py  PNG of the drawn cell phases from its GDS
# ============================================================================
"""Writes plots/layout_phases.png from build/layout/phases.gds with the kit's
layer colours. Usage: python3 layout/picture.py [GDS] [PNG]"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom up; the rest (implants, markers) would hide the devices
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (89, 44), (71, 20)]
PIXELS = 700


def main():
    gds = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/phases.gds")
    png = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "plots/layout_phases.png")
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        item.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(PIXELS * box.height() / box.width())
    view.save_image(str(png), PIXELS, height)
    print(f"picture: {png}, {PIXELS} x {height} px")


if __name__ == "__main__":
    main()
