"""decoder8 layout at the origin"""

import argparse
import sys

import klayout.db as db

TOP = "decoder8"
INPUTS = ["D4", "D5", "D6", "D7"]
OUTPUTS = [f"T{index}" for index in range(15)]
METAL2_LABEL = (10, 25)


def pin_places(layout, cell):
    """Centres of the Metal2 pin labels, by name."""
    index = layout.find_layer(*METAL2_LABEL)
    if index is None:
        return {}
    places = {}
    for shape in cell.shapes(index).each(db.Shapes.STexts):
        position = shape.dtext.trans.disp
        places.setdefault(shape.text_string, []).append((position.x, position.y))
    return places


def check_pins(places, width, height):
    """Inputs along the bottom edge and outputs along the top edge, each in bit order."""
    problems = []
    for names, edge, label in ((INPUTS, 0.0, "bottom"), (OUTPUTS, height, "top")):
        missing = [name for name in names if len(places.get(name, [])) != 1]
        if missing:
            problems.append(f"no single Metal2 label for {', '.join(missing)}")
            continue
        row = [places[name][0] for name in names]
        away = [name for name, (x, y) in zip(names, row) if abs(y - edge) > 1.0]
        if away:
            problems.append(f"{', '.join(away)} not on the {label} edge")
        if [x for x, y in row] != sorted(x for x, y in row):
            problems.append(f"the {label} edge's pins are not in the order {' '.join(names)}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the flow's final GDS")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(TOP)
    if cell is None or [top.name for top in layout.top_cells()] != [TOP]:
        print(f"error: {args.gds} has no single top cell {TOP}", file=sys.stderr)
        return 1

    # Move the lower-left corner to the origin
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    box = cell.dbbox()
    problems = check_pins(pin_places(layout, cell), box.width(), box.height())
    if box.left != 0 or box.bottom != 0:
        problems.append(f"the layout starts at {box.left}, {box.bottom} after the move")
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        return 1
    layout.write(args.out)

    places = pin_places(layout, cell)
    print(f"{TOP}: {box.width():.3f} um by {box.height():.3f} um, {box.width() * box.height():.1f} um2")
    print("outputs along the top, left to right: "
          + " ".join(f"{name} {places[name][0][0]:.2f}" for name in OUTPUTS))
    print("inputs along the bottom, left to right: "
          + " ".join(f"{name} {places[name][0][0]:.2f}" for name in INPUTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
