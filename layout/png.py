"""Writes doc/ota_layout.png, the picture of build/gds/ota.gds (run with $PYTHON_EXE, which has klayout)."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_layout.png"
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
extent = view.active_cellview().cell.dbbox()
height = 640
view.save_image(png, max(200, int(height * extent.width() / extent.height()) + 20), height)
print(f"wrote {png}")
