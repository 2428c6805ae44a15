"""Renders a GDS to a PNG with the kit's layer colours: python3 layout/render.py IN.gds OUT.png [W H]."""
import os
import sys

import klayout.lay as lay

src, out = sys.argv[1], sys.argv[2]
w, h = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (1000, 620)
view = lay.LayoutView()
view.load_layout(src, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(out, w, h)
