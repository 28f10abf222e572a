"""Generates doc/core_layout.png, a picture of the drawn MDAC core, from build/layout/core.gds."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.bbox()
height = 1400
width = int(height * box.width() / box.height())
view.resize(width, height)
view.zoom_fit()
view.save_image(png, width, height)
print("wrote %s (%d x %d)" % (png, width, height))
