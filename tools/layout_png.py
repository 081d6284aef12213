"""Writes the PNG picture of a drawn block from its GDS, in the PDK's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# nwell, diff, tap, poly, poly resistor implant, li, m1, m2, m3 and their cuts
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (86, 20), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20)}


def main(gds, png, height=900):
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              os.environ.get("PDK", "sky130A"), "libs.tech", "klayout", "tech",
                              os.environ.get("PDK", "sky130A") + ".lyp")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout at {gds}")
    if not os.path.isfile(properties):
        sys.exit(f"layout_png: no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = max(200, int(height * box.width() / box.height()))
    view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
