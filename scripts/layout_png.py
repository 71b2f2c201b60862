# ------------------------------------------------------------------------------
# layout_png.py  Small PNG views of the drawn cells
# ------------------------------------------------------------------------------
# Usage: layout_png.py GDS PNG
# Draws every layer with the kit's layer properties, fitted to the cell.

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit("layout_png: no such layout " + gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A",
                       "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 600
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(png, width, height)
    print("layout_png: wrote " + png)


if __name__ == "__main__":
    main(sys.argv)
