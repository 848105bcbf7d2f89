"""Macro pins and overlaps in the test chip's merged GDS"""

import argparse
import sys

import klayout.db as kdb

# Metal layers of the kit as GDS layer numbers, drawing datatype 0 and pin datatype 2
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0
PIN = 2
SIGNAL_PINS = ("D0", "D1", "D2", "D3", "D4", "D5", "IBIAS", "IOUT")
SUPPLY_PINS = ("VDD", "VSS")


class MergeError(Exception):
    pass


def read_pins(path, dbu):
    """Return {pin: (layer, region)} from the abstract's placed pin shapes, 'NAME LAYER x0 y0 x1 y1' in um."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"{path}: cannot read ({error})") from None
    pins = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        try:
            if len(fields) != 6 or fields[1] not in METALS:
                raise ValueError
            x0, y0, x1, y1 = (round(float(value) / dbu) for value in fields[2:])
        except ValueError:
            raise MergeError(f"{path}:{number}: expected 'NAME LAYER x0 y0 x1 y1' on a metal layer") from None
        layer, region = pins.get(fields[0], (fields[1], kdb.Region()))
        if layer != fields[1]:
            raise MergeError(f"{path}:{number}: pin {fields[0]} on {layer} and {fields[1]}")
        region.insert(kdb.Box(x0, y0, x1, y1))
        pins[fields[0]] = (layer, region)
    return pins


def find_macro(layout, top, name):
    """Return the one instance of the macro cell in the top cell."""
    cell = layout.cell(name)
    if cell is None:
        raise MergeError(f"the merged GDS has no cell {name}")
    instances = [inst for inst in top.each_inst() if inst.cell_index == cell.cell_index()]
    if len(instances) != 1:
        raise MergeError(f"expected one instance of {name} in {top.name}, found {len(instances)}")
    if instances[0].is_regular_array():
        raise MergeError(f"the instance of {name} is an array")
    return cell, instances[0]


def pin_metal(layout, cell, trans):
    """Return {pin: (layer, region)} with the drawn metal under each labelled pin shape, placed."""
    pins = {}
    for layer, number in METALS.items():
        pin_index = layout.find_layer(number, PIN)
        if pin_index is None:
            continue
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(number, DRAWING)))
        shapes = kdb.Region(cell.shapes(pin_index))
        for text in cell.shapes(pin_index).each():
            if not text.is_text():
                continue
            point = kdb.Region(kdb.Box(text.text_pos, text.text_pos).enlarged(1, 1))
            shape = shapes.interacting(point)
            if shape.is_empty():
                raise MergeError(f"label {text.text_string} on {layer} lies on no pin shape")
            metal = (drawn.interacting(shape) + shape).merged()
            name = text.text_string
            if name in pins and pins[name][0] != layer:
                raise MergeError(f"pin {name} is labelled on {pins[name][0]} and {layer}")
            previous = pins[name][1] if name in pins else kdb.Region()
            pins[name] = (layer, (previous + metal.transformed(trans)).merged())
    return pins


def metal_regions(layout, top, macro_inst):
    """Return {layer: (macro region, chip region)} in the top cell's frame."""
    regions = {}
    for layer, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        if index is None:
            regions[layer] = (kdb.Region(), kdb.Region())
            continue
        macro = kdb.Region()
        chip = kdb.Region(top.shapes(index))
        for inst in top.each_inst():
            shapes = kdb.Region(inst.cell.begin_shapes_rec(index)).transformed(inst.cplx_trans)
            if inst.cell_index == macro_inst.cell_index:
                macro += shapes
            else:
                chip += shapes
        regions[layer] = (macro.merged(), chip.merged())
    return regions


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the merged GDS")
    parser.add_argument("--pins", required=True, help="the abstract's placed pin shapes, from report.tcl")
    parser.add_argument("--macro", default="dac6")
    args = parser.parse_args(argv)

    layout = kdb.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"error: {args.gds}: cannot read ({error})", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    try:
        if len(tops) != 1:
            raise MergeError(f"expected one top cell, found {len(tops)}")
        top = tops[0]
        cell, inst = find_macro(layout, top, args.macro)
        trans = inst.cplx_trans
        print(f"macro {args.macro} placed at {inst.dcplx_trans}")

        # Find the route that the flow drew to each pin of the abstract
        # A pin is met when that route touches the pin's drawn metal in the
        # merged layout. Overlap between a pin's route and its own metal is
        # that connection, and every other overlap is counted.
        pins = pin_metal(layout, cell, trans)
        abstract = read_pins(args.pins, layout.dbu)
        for name in SIGNAL_PINS + SUPPLY_PINS:
            if name not in pins:
                raise MergeError(f"the macro has no labelled pin shape for {name}")
            if name not in abstract:
                raise MergeError(f"{args.pins} has no pin {name}")
            if abstract[name][0] != pins[name][0]:
                raise MergeError(f"pin {name} is on {abstract[name][0]} in the abstract and {pins[name][0]} in the GDS")
        regions = metal_regions(layout, top, inst)
        unmet = []
        connections = {layer: kdb.Region() for layer in METALS}
        for name in SIGNAL_PINS + SUPPLY_PINS:
            layer, metal = pins[name]
            route = regions[layer][1].interacting(abstract[name][1])
            met = not route.is_empty() and not metal.interacting(route).is_empty()
            if met:
                connections[layer] += metal & route
            if name in SIGNAL_PINS:
                print(f"pin {name} on {layer}: {'met' if met else 'no route meets it'}")
                if not met:
                    unmet.append(name)

        # Measure the overlap that is no pin's connection
        total = 0.0
        for layer, (macro, chip) in regions.items():
            overlap = ((macro & chip) - connections[layer]).merged()
            area = overlap.area() * layout.dbu ** 2
            total += area
            print(f"overlap on {layer}: {area:.3f} um2 in {overlap.count()} pieces")
    except MergeError as error:
        print(f"error: {args.gds}: {error}", file=sys.stderr)
        return 1

    print(f"pins_unmet = {len(unmet)}")
    print(f"overlap_um2 = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
