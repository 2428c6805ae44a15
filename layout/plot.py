"""A small PNG of a drawn cell with the kit's layer colours.

    $PYTHON_EXE layout/plot.py build/gds/core.gds doc/layout_core.png [width_px]
"""

import os
import sys

import klayout.lay as lay

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(round(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px of {os.path.basename(gds)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1200)
