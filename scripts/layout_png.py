"""Render a GDS to PNG with the PDK's layer colours: layout_png.py GDS PNG [WIDTH]."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

gds, png = sys.argv[1:3]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.load_layout(gds, True)
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if properties.exists():
    view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# keep the aspect of the cell, so that the image holds no empty band
box = view.active_cellview().cell.dbbox()
height = max(200, round(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"generated {png} from {gds}, {width} x {height} pixels")
