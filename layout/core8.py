# Bectil 8-bit core layout

import pathlib
import sys

from cdl import NetlistError, kit_devices
from draw import PITCH_X, SLOT, TRACK, UNIT8_SOURCE, Canvas, pitch_y

PITCH_Y = pitch_y(UNIT8_SOURCE[1])

ARRAY = pathlib.Path("circuits/source_array8.spice")
STEERING = pathlib.Path("circuits/steering8.spice")
OUTPUT = pathlib.Path("build/layout/core8.gds")
CELL = "core8"

BINARY_BITS = 5
SEGMENTS = 7
SEGMENT_UNITS = 32
GRID = 16
SIZE = GRID + 2  # grid plus the dummy ring

# Each segment fills the column pair (c, 15 - c), which is point-symmetric, so
# a linear gradient in x or y moves every segment alike and its error never
# builds up along the code. A bowl still sets outer pairs high and inner pairs
# low. The segments turn on in the order below, so that their bowl errors
# alternate in sign and the running sum at each segment edge stays near zero.
# The pair at column 3 sits nearest the grid's mean bowl error and holds the
# binary bits.
SEGMENT_COLUMNS = [6, 0, 4, 2, 7, 1, 5]
BINARY_COLUMN = 3

# Bit of each cell of column 3, top row first. Column 12 holds the same bits
# turned by 180 degrees, with the inner dummy in bit 0's place. Every bit's
# rows are chosen so that its mean vertical bowl error is that of the column.
BINARY_ROWS = "4 2 3 1 4 4 4 3 2 4 4 3 0 4 3 4"

# Slot of a line's Metal3 run within its column
SEGMENT_SLOT = 0

# Bowl (1 % from centre to corner) and gradient (1 % across the grid) for the printed check
BOWL = 0.01
GRADIENT = 0.01

BINARY = [f"A{bit}" for bit in range(BINARY_BITS)]
SEGMENT_LINES = [f"S{segment}" for segment in range(SEGMENTS)]
LINES = BINARY + SEGMENT_LINES
TIERS = [["A3", "A2", "A1", "A0"], ["A4"]] + [[line] for line in SEGMENT_LINES]  # top to bottom
BUSES = SEGMENT_LINES + BINARY  # top to bottom


def fail(message):
    print(f"{CELL}: error: {message}", file=sys.stderr)
    OUTPUT.unlink(missing_ok=True)
    sys.exit(1)


def read(path, name, ports):
    try:
        found_ports, devices = kit_devices(path, name)
    except NetlistError as error:
        fail(str(error))
    if found_ports != ports:
        fail(f"{path}: ports {' '.join(found_ports)}, expected {' '.join(ports)}")
    return {device.name.upper(): device for device in devices}


def expect(device, nets, size=None):
    found = (device.drain, device.gate, device.source, device.body)
    if found != nets:
        fail(f"{device.where}: {device.name} has d g s b = {' '.join(found)}, "
             f"the layout draws {' '.join(nets)}")
    if size and (device.w, device.l, device.ng) != size:
        fail(f"{device.where}: {device.name} is w={device.w}u l={device.l}u ng={device.ng}, "
             f"the layout draws w={size[0]}u l={size[1]}u ng={size[2]}")


def units_of(name):
    return 2 ** int(name[1]) if name[0] == "A" else SEGMENT_UNITS


# Check the source array against the grid
devices = read(ARRAY, "source_array8", ["VDD", "VPB", "VPC"] + LINES)
cascode = devices.get("XCB0_0")
if cascode is None:
    fail(f"{ARRAY}: no XCB0_0, the cascode of bit 0")
cascode_width = cascode.w
if not 0.3 <= cascode_width <= 1.5:
    fail(f"{cascode.where}: a cascode {cascode_width} um wide cannot be drawn (0.3 to 1.5 um)")
counts = dict.fromkeys(LINES, 0)
dummies = 0
for name in sorted(devices):
    if not name.startswith("XC"):
        continue
    unit = name[2:]
    source = devices.get(f"XS{unit}")
    if source is None:
        fail(f"{devices[name].where}: {name} has no source device XS{unit}")
    if devices[name].drain == "VDD":
        expect(source, ("VDD",) * 4, (*UNIT8_SOURCE, 1))
        expect(devices[name], ("VDD",) * 4, (cascode_width, 1.0, 1))
        dummies += 1
        continue
    middle = source.drain
    expect(source, (middle, "VPB", "VDD", "VDD"), (*UNIT8_SOURCE, 1))
    line = devices[name].drain
    if line not in counts:
        fail(f"{devices[name].where}: {name} drives {line}, which is no line of the array")
    expect(devices[name], (line, "VPC", middle, "VDD"), (cascode_width, 1.0, 1))
    counts[line] += 1
unpaired = sorted(set(devices) - {f"X{kind}{name[2:]}" for name in devices for kind in "SC"
                                  if name.startswith("XC")})
if unpaired:
    fail(f"{ARRAY}: devices outside any unit: {' '.join(unpaired)}")
for line, count in counts.items():
    if count != units_of(line):
        fail(f"{ARRAY}: {line} has {count} units, the grid draws {units_of(line)}")
if dummies != SIZE * SIZE - 255:
    fail(f"{ARRAY}: {dummies} dummy units, the grid and its ring draw {SIZE * SIZE - 255}")
print(f"units per line: {' '.join(f'{line} {count}' for line, count in counts.items())}, "
      f"dummies {dummies}, cascode {cascode_width}/1.0 um")

# Check the steering against the switch strips and drivers
devices = read(STEERING, "steering8", ["VDD", "VSS"] + [f"D{bit}" for bit in range(BINARY_BITS)]
               + [f"T{segment}" for segment in range(SEGMENTS)] + LINES + ["IOUT", "DUMP"])
first = devices.get("XSO0")
if first is None:
    fail(f"{STEERING}: no XSO0, the output switch of bit 0")
finger_width, finger_length = first.w / first.ng, first.l
if not (0.3 <= finger_width <= 1.0 and 0.5 <= finger_length <= 2.0):
    fail(f"{first.where}: switch fingers of {finger_width}/{finger_length} um cannot be drawn "
         f"(W 0.3 to 1.0 um, L 0.5 to 2.0 um)")
PINS = {}
for line in LINES:
    index = line[1]
    stage, switch, pin = ("I", "S", f"D{index}") if line[0] == "A" else ("T", "T", f"T{index}")
    on, off = ("DB", "DD") if line[0] == "A" else ("TB", "TD")
    fingers = units_of(line)
    size = (round(finger_width * fingers, 3), finger_length, fingers)
    wanted = {
        f"X{stage}{index}N1": ((f"{on}{index}", pin, "VSS", "VSS"), (0.3, 0.13, 1)),
        f"X{stage}{index}P1": ((f"{on}{index}", pin, "VDD", "VDD"), (0.6, 0.13, 1)),
        f"X{stage}{index}N2": ((f"{off}{index}", f"{on}{index}", "VSS", "VSS"), (0.3, 0.13, 1)),
        f"X{stage}{index}P2": ((f"{off}{index}", f"{on}{index}", "VDD", "VDD"), (0.6, 0.13, 1)),
        f"X{switch}O{index}": (("IOUT", f"{on}{index}", line, "VDD"), size),
        f"X{switch}D{index}": (("DUMP", f"{off}{index}", line, "VDD"), size),
    }
    for name, (nets, drawn) in wanted.items():
        if name not in devices:
            fail(f"{STEERING}: no {name}")
        expect(devices.pop(name), nets, drawn)
    PINS[line] = pin
if devices:
    fail(f"{STEERING}: unexpected devices {' '.join(sorted(devices))}")
print(f"switch fingers {finger_width}/{finger_length} um")

# Fill the grid, top row first, with cell (r, c) at array row 16 - r and column c + 1
lines_at = {}
for segment, column in enumerate(SEGMENT_COLUMNS):
    for r in range(GRID):
        lines_at[(r, column)] = lines_at[(r, GRID - 1 - column)] = f"S{segment}"
rows = BINARY_ROWS.split()
if len(rows) != GRID or sorted(set(rows)) != [str(bit) for bit in range(BINARY_BITS)]:
    fail("BINARY_ROWS must give one bit 0 to 4 for each of the 16 rows")
for r, bit in enumerate(rows):
    lines_at[(r, BINARY_COLUMN)] = f"A{bit}"
    lines_at[(GRID - 1 - r, GRID - 1 - BINARY_COLUMN)] = None if bit == "0" else f"A{bit}"
if sorted(SEGMENT_COLUMNS + [BINARY_COLUMN]) != list(range(GRID // 2)):
    fail("SEGMENT_COLUMNS and BINARY_COLUMN must take each column pair once")

# Require every line to be point-symmetric, bit 0 opposite the dummy
for (r, c), line in lines_at.items():
    opposite = lines_at[(GRID - 1 - r, GRID - 1 - c)]
    if opposite != line and {opposite, line} != {None, "A0"}:
        fail(f"cell ({r}, {c}) holds {line}, its opposite holds {opposite}")
for line in LINES:
    drawn = sum(1 for entry in lines_at.values() if entry == line)
    if drawn != units_of(line):
        fail(f"the grid holds {drawn} units of {line}, expected {units_of(line)}")

# Print the code error of a bowl and of a gradient at the segment edges
centre = (GRID - 1) / 2


def line_error(shape):
    error = dict.fromkeys(LINES, 0.0)
    for (r, c), line in lines_at.items():
        if line:
            error[line] += shape(r - centre, c - centre)
    return error


def running_sum(error):
    """Code error in LSB at codes 32, 64, ... 224, on the line through codes 0 and 255."""
    total = sum(error.values())
    sums, running = [], 0.0
    for segment in range(SEGMENTS):
        running += error[f"S{segment}"]
        code = SEGMENT_UNITS * (segment + 1)
        sums.append((running - total * code / 255) / (1 + total / 255))
    return sums


bowl = running_sum(line_error(lambda y, x: BOWL * (x * x + y * y) / (2 * centre * centre)))
gradient = running_sum(line_error(lambda y, x: GRADIENT * (x + y) / (2 * centre)))
print("bowl of 1 %, running sum at the segment edges (LSB):",
      " ".join(f"{value:+.4f}" for value in bowl))
print("gradient of 1 %, running sum at the segment edges (LSB):",
      " ".join(f"{value:+.4f}" for value in gradient))

canvas = Canvas(CELL)
box, cut, vline, pin = canvas.box, canvas.cut, canvas.vline, canvas.pin

# Draw the array and its dummy ring
slot_of = {f"A{bit}": bit for bit in range(BINARY_BITS)}
slot_of.update({f"S{segment}": SEGMENT_SLOT for segment in range(SEGMENTS)})
cells = {(GRID - r, c + 1): line for (r, c), line in lines_at.items()}
for i in range(SIZE):
    for j in range(SIZE):
        line = cells.get((i, j))
        canvas.unit(j * PITCH_X, i * PITCH_Y, None if line is None else slot_of[line], cascode_width,
                    UNIT8_SOURCE)

# Draw row ties, VDD rails and bias lines, strapped at both ends
right = SIZE * PITCH_X
top = SIZE * PITCH_Y
canvas.rails(SIZE, SIZE, source_length=UNIT8_SOURCE[1])
pin("m3", "VPB", -2.2, 60.0, -1.9, 61.0)
pin("m3", "VPC", -1.6, 60.0, -1.3, 61.0)

# Set the bus, tier and driver rows below the array
bus_y = {line: -0.9 - 0.6 * index for index, line in enumerate(BUSES)}
tier_pitch = 2 * finger_width + 4.3
tier_y = [round(min(bus_y.values()) - finger_width - 1.1 - tier_pitch * tier, 3)
          for tier in range(len(TIERS))]
driver_y = round(tier_y[-1] - 6.3 - finger_width, 3)


def gate_ends(tier):
    return tier_y[tier] + finger_width + 0.425, tier_y[tier] - 2.1 - finger_width - 0.425


# Run the lines down their columns to the buses
highest = {}
for (i, j), line in cells.items():
    if line is not None:
        x = round(j * PITCH_X + SLOT[slot_of[line]], 3)
        highest[(line, x)] = max(i, highest.get((line, x), 0))
columns = {line: [] for line in LINES}
metal3 = []
for (line, x), i in sorted(highest.items()):
    vline(x, bus_y[line], i * PITCH_Y + 0.15)
    cut("via2", x, bus_y[line])
    metal3.append((x, bus_y[line], i * PITCH_Y + 0.15, line))
    columns[line].append(x)

# Place the strip pairs tier by tier. A strip drops its bus on one of its own
# column slots where it can, else at the free point nearest its middle, clear
# of every Metal3 run drawn so far. Its driver sits under its right end, or
# under its left end when it is first in its tier, and the strip moves right
# until that driver clears every other driver by 0.5 um.
def apart(run, other):
    (x, low, high, net), (other_x, other_low, other_high, other_net) = run, other
    return (net == other_net or abs(x - other_x) >= 0.5 or low >= other_high + 0.5
            or other_low >= high + 0.5)


def clear(x, low, high, net):
    return all(apart((x, low, high, net), other) for other in metal3)


def drop_point(line, x0, width, low, high):
    own = [x for x in columns[line] if x0 + 0.3 <= x <= x0 + width - 0.3]
    points = [round(x0 + 0.3 + 0.05 * step, 3) for step in range(int((width - 0.6) / 0.05) + 1)]
    points.sort(key=lambda x: abs(x - (x0 + width / 2)))
    return next((x for x in own + points if clear(x, low, high, line)), None)


pitch = finger_length + 0.38
placed = {}
for tier, names in enumerate(TIERS):
    cursor = 0.0
    for line in names:
        width = pitch * units_of(line) + 0.34
        x0 = cursor
        while True:
            sides = [round(x0 + width + 0.5, 3)] + ([round(x0 - 1.6, 3)] if cursor == 0 else [])
            sides = [db for db in sides if db >= 0.6
                     and all(abs(db - item["db"]) > 2.92 for item in placed.values())]
            low, high = tier_y[tier] - 1.05, bus_y[line]
            drop = drop_point(line, x0, width, low, high) if sides else None
            if drop is not None:
                break
            x0 = round(x0 + 0.05, 3)
            if x0 > right:
                fail(f"no place in tier {tier} for the strip of {line}")
        db = sides[0]
        dd = round(db + 1.1, 3)
        placed[line] = {"tier": tier, "x0": x0, "width": width, "drop": drop, "db": db, "dd": dd}
        metal3.append((drop, low, high, line))
        for x, end in zip((db, dd), gate_ends(tier)):
            metal3.append((x, driver_y + 2.2, end, f"{line} gate"))
        cursor = x0 + width + 2.4

iout_x = round(max(item["dd"] for item in placed.values()) + 0.9, 3)
dump_x = -1.45
for line, item in placed.items():
    y = tier_y[item["tier"]]
    canvas.strip_pair(item["x0"], y, units_of(line), item["db"], item["dd"], iout_x, dump_x,
                      finger_width, finger_length)
    vline(item["drop"], bus_y[line], y - 1.05)
    cut("via2", item["drop"], bus_y[line])
    cut("via2", item["drop"], y - 1.05)
    columns[line].append(item["drop"])
    print(f"{line}: tier {item['tier']}, x {item['x0']:.2f} to {item['x0'] + item['width']:.2f} um, "
          f"drop at {item['drop']:.2f}")

# Draw the buses
for line in LINES:
    box("m2", min(columns[line]) - 0.15, bus_y[line] - 0.15, max(columns[line]) + 0.15,
        bus_y[line] + 0.15)

# Join the tiers' output and dump lines
for x, line_y, name in ((iout_x, -0.45, "IOUT"), (dump_x, -1.65, "DUMP")):
    vline(x, tier_y[0] + line_y, tier_y[-1] + line_y)
    for y in tier_y:
        cut("via2", x, y + line_y)
    metal3.append((x, tier_y[-1] + line_y, tier_y[0] + line_y, name))
    middle = (tier_y[0] + tier_y[-1]) / 2 + line_y
    pin("m3", name, x - TRACK / 2, middle - 0.3, x + TRACK / 2, middle + 0.3)

# Place the drivers in one row, each under its own gate lines
edge = iout_x + 0.6
for line, item in placed.items():
    canvas.driver(item["db"] - 0.255, driver_y, PINS[line])
    for x, end in zip((item["db"], item["dd"]), gate_ends(item["tier"])):
        vline(x, driver_y + 2.2, end)

# Require every pair of Metal3 runs of different nets to keep apart
for index, run in enumerate(metal3):
    for other in metal3[index + 1:]:
        if not apart(run, other):
            fail(f"Metal3 of {run[3]} at x = {run[0]:.3f} runs into {other[3]} at x = {other[0]:.3f}")

# Tie the wells between the tiers, and draw the driver row's ties and rails
for y in tier_y[:-1]:
    canvas.well_tie(y - 3.4 - finger_width, edge)
canvas.driver_rails(driver_y, edge)
box("m1", -1.0, driver_y + 2.85, -0.4, top - 0.29)
pin("m1", "VDD", -1.0, 60.0, -0.4, 61.0)
pin("m1", "VSS", -1.0, driver_y - 0.05, -0.4, driver_y + 0.35)

# Keep fill off the array and its dummy ring
canvas.no_fill(-0.3, -0.18, right + 0.3, top)

# Cover every PMOS with one well
box("nwell", -2.5, driver_y + 1.55, max(edge, right + 2.2) + 0.5, top - 0.06)

# Write the GDS
canvas.write(OUTPUT)
