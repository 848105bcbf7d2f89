# Bectil core layout picture

import os
import sys

import klayout.lay as lay

LAYOUT = "build/layout/core.gds"
PICTURE = "doc/core_layout.png"
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HEIGHT = 1400

if not os.path.exists(LAYOUT):
    sys.exit(f"error: {LAYOUT} is missing; run python3 layout/core.py first")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(LAYOUT)
view.load_layer_props(COLOURS)
view.max_hier()
view.zoom_fit()

# Keep the cell's aspect ratio in the picture
box = view.active_cellview().cell.dbbox()
width = round(HEIGHT * box.width() / box.height())
view.save_image(PICTURE, width, HEIGHT)
print(f"wrote {PICTURE}: {width} x {HEIGHT} pixels, {os.path.getsize(PICTURE) // 1024} KB")
