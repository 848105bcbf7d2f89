# Bectil 6-bit macro

import math
import pathlib
import sys

import gdstk

from draw import PIN_LAYER, PITCH_Y, Canvas

BLOCKS = ("core", "cascode_bias", "input_mirror", "dump")
FOLDER = pathlib.Path("build/layout")
OUTPUT = FOLDER / "dac6.gds"

# Straps between the blocks run on Metal4 (up and down, in the trunk band
# left of the core) and Metal5 (across). Nothing in a block uses either.
GAP = 6.5  # left column to the core's well
TRUNK_X = {"VPB": -3.3, "VPC": -4.3, "DUMP": -5.3, "VDD": -6.5, "VSS": -7.8}
TRUNK_WIDTH = {"VPB": 0.5, "VPC": 0.5, "DUMP": 0.5, "VDD": 1.0, "VSS": 1.0}
STUB = 0.5
RAIL = 1.6  # VDD and VSS across the macro on Metal5
STACK_X = (3.5, 9.0, 17.0, 25.0, 33.5)  # core rail vias, clear of the D lines
ANTENNA = 0.78  # kit's antenna diode, default size
MIRROR_TURNS = -1  # quarter turns counterclockwise

# Outline on the kit's CoreSite, code pins on both Metal2 track pitches
PREFIX = "dac6_"
SITE = (0.48, 3.78)
PIN_PITCH = 3.36
PR_BOUNDARY = (189, 4)

# Code line strip below the core, offsets from the core's bottom edge
DIODE_DROP = 0.3
TIE_DROP = 1.1
JOG_DROP = (1.9, 2.45)  # Metal3 jog levels
STRIP = 2.8  # least depth of the strip, down to the pins
SHORT_JOG = 0.5  # below this a jog stays on Metal2, since two Via2 would touch


def read_block(name):
    """A block's cell and its pins as {name: [(layer, x0, y0, x1, y1)]}."""
    path = FOLDER / f"{name}.gds"
    if not path.exists():
        sys.exit(f"error: {path} is missing; run python3 layout/{name}.py first")
    cells = [cell for cell in gdstk.read_gds(path).top_level() if cell.name == name]
    if not cells:
        sys.exit(f"error: {path} has no top cell {name}")
    cell = cells[0]
    layers = {number: layer for layer, number in PIN_LAYER.items()}
    pins = {}
    for label in cell.labels:
        if label.texttype != 2 or label.layer not in layers:
            continue
        x, y = label.origin
        for shape in cell.polygons:
            (x0, y0), (x1, y1) = shape.bounding_box()
            if (shape.layer, shape.datatype) == (label.layer, 2) and x0 <= x <= x1 and y0 <= y <= y1:
                pins.setdefault(label.text, []).append((layers[label.layer], x0, y0, x1, y1))
                break
        else:
            sys.exit(f"error: {path}: label {label.text} lies on no pin shape")
    return cell, pins


def turn(shapes, quarter_turns):
    """Pin rectangles turned counterclockwise about the block's origin."""
    for _ in range(quarter_turns % 4):
        shapes = [(layer, -y1, x0, -y0, x1) for layer, x0, y0, x1, y1 in shapes]
    return shapes


def place(name, origin, quarter_turns=0):
    cell, pins = blocks[name]
    canvas.cell.add(gdstk.Reference(cell, origin, rotation=quarter_turns * math.pi / 2))
    dx, dy = origin
    return {net: [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
                  for layer, x0, y0, x1, y1 in turn(shapes, quarter_turns)]
            for net, shapes in pins.items()}


def turned_box(name, quarter_turns=0):
    (x0, y0), (x1, y1) = blocks[name][0].bounding_box()
    _, x0, y0, x1, y1 = turn([(None, x0, y0, x1, y1)], quarter_turns)[0]
    return x0, y0, x1, y1


def pin_of(pins, net, block):
    if net not in pins:
        sys.exit(f"error: {block} has no pin {net}")
    return pins[net][0]


def via_up(layer, x, y, top="m5"):
    """Stack of vias from a layer's pad at (x, y) up to a Metal5 pad."""
    order = ["m1", "m2", "m3", "m4", "m5"]
    cuts = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}
    for lower, upper in zip(order[order.index(layer):], order[order.index(layer) + 1:]):
        canvas.square(lower, x, y, 0.39)
        canvas.cut(cuts[lower], x, y)
        canvas.square(upper, x, y, 0.39)
        if upper == top:
            break


def trunk(net, y0, y1):
    x, half = TRUNK_X[net], TRUNK_WIDTH[net] / 2
    canvas.box("m4", x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)


def land(net, layer, x, y, rise=0.0):
    """Lift a pin to Metal4, move it up by rise, and run across on Metal5 to its net's trunk.

    The rise keeps a stub clear of another net's pin on the same block edge.
    """
    via_up(layer, x, y, top="m4")
    if rise:
        canvas.box("m4", x - STUB / 2, min(y, y + rise) - STUB / 2, x + STUB / 2, max(y, y + rise) + STUB / 2)
    y += rise
    via_up("m4", x, y, top="m5")
    canvas.box("m5", min(x, TRUNK_X[net]) - STUB / 2, y - STUB / 2,
               max(x, TRUNK_X[net]) + STUB / 2, y + STUB / 2)
    canvas.cut("via4", TRUNK_X[net], y)
    return y


def centre(shape):
    _, x0, y0, x1, y1 = shape
    return (x0 + x1) / 2, (y0 + y1) / 2


blocks = {name: read_block(name) for name in BLOCKS}
canvas = Canvas("dac6")

# Place the core at the drawing's origin and the other blocks in a column to its left
core_cell = blocks["core"][0]
(core_left, core_bottom), (core_right, core_top) = core_cell.bounding_box()
core = place("core", (0, 0))
column_right = core_left - GAP

# Put the cascode bias at the top on the array's row pitch, so that its
# replica rows line up with the core's
_, bias_low, bias_right, bias_high = turned_box("cascode_bias")
bias_y = PITCH_Y * math.floor((core_top - bias_high) / PITCH_Y)
bias = place("cascode_bias", (column_right - bias_right, bias_y))

# Turn the mirror a quarter clockwise under it, with VPB and VPC facing the
# trunks, and put the dump level with the core's DUMP line
_, _, mirror_right, mirror_high = turned_box("input_mirror", MIRROR_TURNS)
mirror = place("input_mirror", (column_right - mirror_right, bias_y + bias_low - 4.0 - mirror_high),
               MIRROR_TURNS)
_, _, dump_right, _ = turned_box("dump")
dump_y = centre(pin_of(core, "DUMP", "core"))[1]
dump_pin_y = centre(pin_of(blocks["dump"][1], "DUMP", "dump"))[1]
dump = place("dump", (column_right - dump_right, dump_y - dump_pin_y))

# Outline of the macro, a whole number of sites from the column's left edge
# to the core's right and from the VDD rail down past the code line strip
vdd_y = core_top - 0.69
placed = [reference.bounding_box() for reference in canvas.cell.references]
left = min(low[0] for low, _ in placed)
top = vdd_y + RAIL / 2
columns = math.ceil(round((core_right - left) / SITE[0], 6))
rows = math.ceil(round((top - core_bottom + STRIP) / SITE[1], 6))
right = round(left + columns * SITE[0], 3)
bottom = round(top - rows * SITE[1], 3)
outline = gdstk.rectangle((left, bottom), (right, top), layer=PR_BOUNDARY[0], datatype=PR_BOUNDARY[1])
canvas.cell.add(outline)

# Bias and dump straps
landings = {"VPB": [], "VPC": [], "DUMP": [], "VDD": [], "VSS": []}
core_vpb_x = centre(pin_of(core, "VPB", "core"))[0]
core_vpc_x = centre(pin_of(core, "VPC", "core"))[0]
core_dump_x = centre(pin_of(core, "DUMP", "core"))[0]
# The core's VPB and VPC pins sit side by side, so VPC lands 2 um higher.
core_bias_y = centre(pin_of(core, "VPB", "core"))[1]
landings["VPB"].append(land("VPB", "m3", core_vpb_x, core_bias_y))
landings["VPC"].append(land("VPC", "m3", core_vpc_x, core_bias_y + 2.0))
landings["DUMP"].append(land("DUMP", "m3", core_dump_x, dump_y))
# Pins that share a block edge with another net's pin rise past it first.
for pins, name, nets in ((bias, "cascode_bias", {"VPB": 0, "VPC": 0, "VDD": 0}),
                         (mirror, "input_mirror", {"VPB": 0, "VPC": 0, "VSS": 0}),
                         (dump, "dump", {"DUMP": 0, "VDD": 2.0, "VSS": -1.5})):
    for net, rise in nets.items():
        x, y = centre(pin_of(pins, net, name))
        landings[net].append(land(net, "m3", x, y, rise))

# Supply rails across the macro, on the core's top row rail and its
# substrate tie rail, each wholly a pin so that the chip's TopMetal1 straps
# can land anywhere along it
vss_y = centre(pin_of(core, "VSS", "core"))[1]
for net, y in (("VDD", vdd_y), ("VSS", vss_y)):
    canvas.box("m5", left, y - RAIL / 2, right, y + RAIL / 2)
    canvas.pin("m5", net, left, y - RAIL / 2, right, y + RAIL / 2)
    for x in (-0.7, *STACK_X):
        via_up("m1", x, y)
    canvas.cut("via4", TRUNK_X[net], y)
    landings[net].append(y)

# Code pin tracks in bit order, each on the nearest free multiple of the pin
# pitch. D4 and D5 leave the core swapped, so they take the two tracks
# nearest their midpoint.
lines = [pin_of(core, f"D{bit}", "core") for bit in range(6)]
xs = [(x0 + x1) / 2 for _, x0, _, x1, _ in lines]
tracks = []
for bit in range(4):
    track = round((xs[bit] - left) / PIN_PITCH)
    tracks.append(max(track, tracks[-1] + 1) if tracks else track)
track = max(math.floor(((xs[4] + xs[5]) / 2 - left) / PIN_PITCH), tracks[-1] + 1)
tracks += [track, track + 1]
pin_xs = [round(left + PIN_PITCH * track, 3) for track in tracks]
if pin_xs[-1] + 0.15 > right:
    sys.exit(f"error: pin D5 at x {pin_xs[-1]:.2f} falls outside the macro")

# Code lines down to the bottom edge, each with its antenna diode
# The diodes are P+ in one NWell on VDD (the kit's dpantenna, drawn as its
# cell draws it), with the well tie below them. D5 jogs on the lower level,
# under D4's jog.
diode_y = core_bottom - DIODE_DROP
tie_y = core_bottom - TIE_DROP
for bit, (_, x0, _, x1, y1) in enumerate(lines):
    x, pin_x = xs[bit], pin_xs[bit]
    jog_y = core_bottom - JOG_DROP[1 if bit == 5 else 0]
    half = (x1 - x0) / 2
    if abs(pin_x - x) < 1e-6:
        canvas.box("m2", x0, bottom, x1, y1)
    elif abs(pin_x - x) < SHORT_JOG:
        canvas.box("m2", x0, jog_y - half, x1, y1)
        canvas.box("m2", min(x, pin_x) - half, jog_y - half, max(x, pin_x) + half, jog_y + half)
        canvas.box("m2", pin_x - half, bottom, pin_x + half, jog_y + half)
    else:
        canvas.box("m2", x0, jog_y - half, x1, y1)
        canvas.box("m3", min(x, pin_x) - half, jog_y - half, max(x, pin_x) + half, jog_y + half)
        canvas.box("m2", pin_x - half, bottom, pin_x + half, jog_y + half)
        canvas.cut("via2", x, jog_y)
        canvas.cut("via2", pin_x, jog_y)
    canvas.square("activ", x, diode_y, ANTENNA)
    canvas.square("psd", x, diode_y, ANTENNA + 0.36)
    canvas.square("diode", x, diode_y, ANTENNA + 0.04)
    for dx in (-0.17, 0.17):
        for dy in (-0.17, 0.17):
            canvas.cut("cont", x + dx, diode_y + dy)
    # The kit's cell has 0.5 um of Metal1, which M1.c1 refuses, so it is 0.6 here.
    canvas.square("m1", x, diode_y, 0.6)
    canvas.cut("via1", x, diode_y)
    canvas.pin("m2", f"D{bit}", pin_x - half, bottom, pin_x + half, bottom + 0.6)
canvas.tie_strip(min(xs) - 0.4, max(xs) + 0.4, tie_y - 0.15)
canvas.box("nwell", min(xs) - ANTENNA / 2 - 0.31, tie_y - 0.39,
           max(xs) + ANTENNA / 2 + 0.31, diode_y + ANTENNA / 2 + 0.31)

# Tie the diodes' well to the VDD trunk on Metal1
canvas.box("m1", TRUNK_X["VDD"] - 0.2, tie_y - 0.2, max(xs) + 0.4, tie_y + 0.2)
via_up("m1", TRUNK_X["VDD"], tie_y, top="m4")
landings["VDD"].append(tie_y)
for net, ys in landings.items():
    trunk(net, min(ys), max(ys))

# Output and reference to the edges
x, y = centre(pin_of(core, "IOUT", "core"))
via_up("m3", x, y, top="m4")
canvas.box("m4", x - 0.25, y - 0.25, right, y + 0.25)
canvas.pin("m4", "IOUT", right - 0.6, y - 0.25, right, y + 0.25)
x, y = centre(pin_of(mirror, "IBIAS", "input_mirror"))
via_up("m3", x, y, top="m4")
canvas.box("m4", left, y - 0.25, x + 0.25, y + 0.25)
canvas.pin("m4", "IBIAS", left, y - 0.25, left + 0.6, y + 0.25)

# Check that nothing reaches past the outline
(x_min, y_min), (x_max, y_max) = canvas.cell.bounding_box()
if min(x_min - left, y_min - bottom, right - x_max, top - y_max) < -1e-6:
    sys.exit(f"error: the drawing ({x_min:.3f}, {y_min:.3f}) to ({x_max:.3f}, {y_max:.3f}) "
             f"reaches past the outline ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f})")

# Move the lower-left corner to the origin, since a chip's merge puts the
# GDS at the instance point whatever the LEF's ORIGIN says
for polygon in canvas.cell.polygons:
    polygon.translate(-left, -bottom)
for item in (*canvas.cell.references, *canvas.cell.labels):
    item.origin = (item.origin[0] - left, item.origin[1] - bottom)

# Prefix every cell below the top, because a chip merges cells by name
for cell in canvas.cell.dependencies(True):
    if not cell.name.startswith(PREFIX):
        cell.name = PREFIX + cell.name

# Write the GDS with the blocks as its subcells
library = gdstk.Library("bectil", unit=1e-6, precision=1e-9)
library.add(canvas.cell, *canvas.cell.dependencies(True))
FOLDER.mkdir(parents=True, exist_ok=True)
library.write_gds(OUTPUT)
(x_min, y_min), (x_max, y_max) = canvas.cell.bounding_box()
area = (x_max - x_min) * (y_max - y_min)
block_area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in map(turned_box, BLOCKS))
print(f"wrote {OUTPUT}: {x_max - x_min:.2f} x {y_max - y_min:.2f} um ({columns} x {rows} sites), "
      f"{area:.0f} um2, {area / block_area:.3f} times the blocks' {block_area:.0f} um2, "
      f"lower left at ({x_min:.2f}, {y_min:.2f})")
print("code pins at x " + " ".join(f"{x - left:.2f}" for x in pin_xs) + " um")
