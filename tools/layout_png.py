"""Renders a GDS to a PNG with KLayout's own layer colours: layout_png.py GDS PNG."""
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
source, target = sys.argv[1], sys.argv[2]

view = lay.LayoutView()
view.load_layout(source, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(target, 1200, 500)
