# Generates doc/lna_core_layout.png from the lna_core GDS

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900


def main(argv):
    if len(argv) != 3:
        print("usage: layout_picture.py LAYOUT.gds PICTURE.png")
        return 2
    gds, png = argv[1], argv[2]

    # load the layout with the kit's layer colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the cell
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}, {WIDTH} x {height} pixels, {os.path.getsize(png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
