# Bectil layout pictures

import argparse
import os
import sys

import klayout.lay as lay

CELLS = ("core", "dac6")
COLOURS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(layout, picture, height):
    if not os.path.exists(layout):
        sys.exit(f"error: {layout} is missing; build it first")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(layout)
    view.load_layer_props(COLOURS)
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio in the picture
    box = view.active_cellview().cell.dbbox()
    width = round(height * box.width() / box.height())
    view.save_image(picture, width, height)
    print(f"wrote {picture}: {width} x {height} pixels, {os.path.getsize(picture) // 1024} KB")


parser = argparse.ArgumentParser(description="layout pictures for the docs")
parser.add_argument("cells", nargs="*", default=CELLS, help="cells under build/layout")
parser.add_argument("--gds", help="one GDS file instead of the cells")
parser.add_argument("--out", help="picture of --gds")
parser.add_argument("--height", type=int, default=1000)
arguments = parser.parse_args()
if bool(arguments.gds) != bool(arguments.out):
    sys.exit("error: --gds and --out go together")
if arguments.gds:
    render(arguments.gds, arguments.out, arguments.height)
else:
    for name in arguments.cells:
        render(f"build/layout/{name}.gds", f"doc/{name}_layout.png", arguments.height)
