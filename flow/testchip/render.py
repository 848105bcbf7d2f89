# Test chip layout picture

import os
import sys

import klayout.lay as lay

COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HEIGHT = 800

if len(sys.argv) != 3:
    sys.exit("usage: render.py MERGED_GDS PICTURE")
layout, picture = sys.argv[1:]
if not os.path.exists(layout):
    sys.exit(f"error: {layout} is missing; run flow/testchip/run.sh first")

# Load the merged layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(layout)
view.load_layer_props(COLOURS)
view.max_hier()
view.zoom_fit()

# Keep the die's aspect ratio in the picture
box = view.active_cellview().cell.dbbox()
width = round(HEIGHT * box.width() / box.height())
view.save_image(picture, width, HEIGHT)
print(f"wrote {picture}: {width} x {HEIGHT} pixels, {os.path.getsize(picture) // 1024} KB")
