# Bectil layout pictures

import os
import sys

import klayout.lay as lay

CELLS = ("core", "dac6")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HEIGHT = 1000

for name in sys.argv[1:] or CELLS:
    layout = f"build/layout/{name}.gds"
    picture = f"doc/{name}_layout.png"
    if not os.path.exists(layout):
        sys.exit(f"error: {layout} is missing; run make layout first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(layout)
    view.load_layer_props(COLOURS)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio in the picture
    box = view.active_cellview().cell.dbbox()
    width = round(HEIGHT * box.width() / box.height())
    view.save_image(picture, width, HEIGHT)
    print(f"wrote {picture}: {width} x {HEIGHT} pixels, {os.path.getsize(picture) // 1024} KB")
