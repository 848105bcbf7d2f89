# Bectil 8-bit core layout

import pathlib
import sys

from cdl import NetlistError, kit_devices
from draw import PITCH_X, SLOT, TRACK, UNIT8_SOURCE, Canvas, pitch_y

ARRAY = pathlib.Path("circuits/source_array8.spice")
STEERING = pathlib.Path("circuits/steering8.spice")
OUTPUT = pathlib.Path("build/layout/core8.gds")
CELL = "core8"

BINARY_BITS = 4
SEGMENTS = 15
SEGMENT_UNITS = 16
GRID = 16
HALF = GRID // 2
SIZE = GRID + 2  # grid plus the dummy ring

# Each segment takes half of the column pair (p, 15 - p): 8 units in column p
# and their point mirrors in column 15 - p, on the other half of the rows. A
# linear gradient in x or y therefore moves every segment alike. A bowl sets
# the outer pairs high and the inner pairs low, and both halves of a pair
# alike. The segments turn on in the order of the pairs below, chosen so that
# their bowl errors alternate in sign and the code error at every segment
# edge stays near half the error of one outermost half. The first segment on
# a pair takes the upper rows of column p, the second the lower rows. The
# pair (3, 12) sits nearest the grid's mean bowl error, and its lower half
# holds the binary bits and the inner dummy.
SEGMENT_PAIRS = [4, 1, 6, 2, 6, 0, 5, 7, 0, 7, 2, 5, 1, 4, 3]
COLUMN_PAIRS = [0, 0, 1, 1, 2, 2, 3, 4, 4, 5, 5, 6, 6, 7, 7]
BINARY_PAIR = 3

# Bit of each of the lower 8 cells of column 3, top first. Column 12 holds the
# same bits turned by 180 degrees, with the inner dummy in bit 0's place. The
# rows give every binary code a bowl error below 0.002 LSB, and bit 0 sits
# nearly on the grid's diagonal, where a diagonal gradient moves it least.
BINARY_ROWS = [3, 2, 3, 0, 1, 3, 2, 3]

# Metal3 slots in a column: bits 0 to 3 on slots 0 to 3, and a segment on
# slot 4 in the upper rows and slot 5 in the lower rows
UPPER_SLOT, LOWER_SLOT = 4, 5

# Bowl (1 % from centre to corner) and gradient (1 % across the grid) for the printed check
BOWL = 0.01
GRADIENT = 0.01

BINARY = [f"A{bit}" for bit in range(BINARY_BITS)]
SEGMENT_LINES = [f"S{segment}" for segment in range(SEGMENTS)]
LINES = BINARY + SEGMENT_LINES

# Switch strips below the array, each tier left to right, top tier first. The
# binary strips sit at the right end of the upper tiers, so that their drivers
# end the row.
TIERS = [
    ["S0", "A3"],
    ["S1", "S8", "A2"],
    ["S2", "S9", "A1"],
    ["S3", "S10", "A0"],
    ["S4", "S11"],
    ["S5", "S12"],
    ["S6", "S13"],
    ["S7", "S14"],
]
BUSES = SEGMENT_LINES + BINARY  # top to bottom

# Driver inputs along the bottom edge, left to right, and the least pitch of their drivers
ROW = [f"T{segment}" for segment in range(SEGMENTS)] + [f"D{bit}" for bit in reversed(range(BINARY_BITS))]
DRIVER_PITCH = 2.6


def placement(pairs=SEGMENT_PAIRS):
    """The unit grid as {(row, column): line}, row 0 at the top, None for the inner dummy.

    Segment k is the line Sk. pairs gives the column pair p of each segment in
    turn-on order; each pair but (3, 12) takes two segments and that one takes one.
    """
    wanted = [2] * HALF
    wanted[BINARY_PAIR] = 1
    if len(pairs) != SEGMENTS or [list(pairs).count(pair) for pair in range(HALF)] != wanted:
        raise ValueError(f"the turn-on order must name each column pair 0 to 7 twice, "
                         f"and pair {BINARY_PAIR} once: {pairs}")
    if len(BINARY_ROWS) != HALF or sorted(BINARY_ROWS) != [0, 1, 2, 2, 3, 3, 3, 3]:
        raise ValueError(f"BINARY_ROWS must give bit 3 four rows, bit 2 two and bits 1 and 0 one: "
                         f"{BINARY_ROWS}")

    grid = {}
    for r, bit in enumerate(BINARY_ROWS, start=HALF):
        grid[(r, BINARY_PAIR)] = f"A{bit}"
        grid[(GRID - 1 - r, GRID - 1 - BINARY_PAIR)] = None if bit == 0 else f"A{bit}"
    for segment, pair in enumerate(pairs):
        upper = (0, pair) not in grid
        for r in range(HALF):
            row = r if upper else r + HALF
            grid[(row, pair)] = grid[(GRID - 1 - row, GRID - 1 - pair)] = f"S{segment}"
    return grid


def units_of(line):
    return 2 ** int(line[1:]) if line[0] == "A" else SEGMENT_UNITS


def line_error(grid, shape):
    """Sum of shape(y, x) over each line's units, x and y from the grid's centre."""
    centre = (GRID - 1) / 2
    error = dict.fromkeys(LINES, 0.0)
    for (r, c), line in grid.items():
        if line:
            error[line] += shape(r - centre, c - centre)
    return error


def edge_errors(grid, shape):
    """Code error in LSB at codes 16, 32, ... 240, on the line through codes 0 and 255."""
    error = line_error(grid, shape)
    total = sum(error.values())
    errors, running = [], 0.0
    for segment in range(SEGMENTS):
        running += error[f"S{segment}"]
        code = SEGMENT_UNITS * (segment + 1)
        errors.append((running - total * code / 255) / (1 + total / 255))
    return errors


def bowl(y, x):
    centre = (GRID - 1) / 2
    return BOWL * (x * x + y * y) / (2 * centre * centre)


def gradient(y, x):
    centre = (GRID - 1) / 2
    return GRADIENT * (x + y) / (2 * centre)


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


def check_array(unit_source):
    """Check the source array against the grid; returns the cascode width."""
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
            expect(source, ("VDD",) * 4, (*unit_source, 1))
            expect(devices[name], ("VDD",) * 4, (cascode_width, 1.0, 1))
            dummies += 1
            continue
        middle = source.drain
        expect(source, (middle, "VPB", "VDD", "VDD"), (*unit_source, 1))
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
    return cascode_width


def check_steering():
    """Check the steering against the strips and drivers; returns the finger size and the pins."""
    devices = read(STEERING, "steering8", ["VDD", "VSS"] + [f"D{bit}" for bit in range(BINARY_BITS)]
                   + [f"T{segment}" for segment in range(SEGMENTS)] + LINES + ["IOUT", "DUMP"])
    first = devices.get("XSO0")
    if first is None:
        fail(f"{STEERING}: no XSO0, the output switch of bit 0")
    finger_width, finger_length = first.w / first.ng, first.l
    if not (0.3 <= finger_width <= 1.0 and 0.5 <= finger_length <= 2.0):
        fail(f"{first.where}: switch fingers of {finger_width}/{finger_length} um cannot be drawn "
             f"(W 0.3 to 1.0 um, L 0.5 to 2.0 um)")
    pins = {}
    for line in LINES:
        index = line[1:]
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
        pins[line] = pin
    if devices:
        fail(f"{STEERING}: unexpected devices {' '.join(sorted(devices))}")
    print(f"switch fingers {finger_width}/{finger_length} um")
    return finger_width, finger_length, pins


def main():
    pitch_row = pitch_y(UNIT8_SOURCE[1])
    cascode_width = check_array(UNIT8_SOURCE)
    finger_width, finger_length, pins = check_steering()

    # Require every line to be point-symmetric, bit 0 opposite the dummy
    try:
        grid = placement()
    except ValueError as error:
        fail(str(error))
    for (r, c), line in grid.items():
        opposite = grid[(GRID - 1 - r, GRID - 1 - c)]
        if opposite != line and {opposite, line} != {None, "A0"}:
            fail(f"cell ({r}, {c}) holds {line}, its opposite holds {opposite}")
    for line in LINES:
        drawn = sum(1 for entry in grid.values() if entry == line)
        if drawn != units_of(line):
            fail(f"the grid holds {drawn} units of {line}, expected {units_of(line)}")

    # Print the code error of a bowl and of a gradient at the segment edges
    plain = placement(COLUMN_PAIRS)
    for name, shape in (("bowl", bowl), ("gradient", gradient)):
        for order, layout in (("turn-on order", grid), ("column order", plain)):
            errors = edge_errors(layout, shape)
            print(f"{name} of 1 %, code error at the segment edges (LSB), {order}:",
                  " ".join(f"{value:+.4f}" for value in errors))

    canvas = Canvas(CELL)
    box, cut, vline, pin = canvas.box, canvas.cut, canvas.vline, canvas.pin

    # Draw the array and its dummy ring
    def slot_of(r, line):
        if line[0] == "A":
            return int(line[1:])
        return UPPER_SLOT if r < HALF else LOWER_SLOT

    cells = {(GRID - r, c + 1): (line, slot_of(r, line) if line else None) for (r, c), line in grid.items()}
    for i in range(SIZE):
        for j in range(SIZE):
            _, slot = cells.get((i, j), (None, None))
            canvas.unit(j * PITCH_X, i * pitch_row, slot, cascode_width, UNIT8_SOURCE)

    # Draw row ties, VDD rails and bias lines, strapped at both ends
    right = SIZE * PITCH_X
    top = SIZE * pitch_row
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
    for (i, j), (line, slot) in cells.items():
        if line is not None:
            x = round(j * PITCH_X + SLOT[slot], 3)
            highest[(line, x)] = max(i, highest.get((line, x), 0))
    columns = {line: [] for line in LINES}
    metal3 = []
    for (line, x), i in sorted(highest.items()):
        vline(x, bus_y[line], i * pitch_row + 0.15)
        cut("via2", x, bus_y[line])
        metal3.append((x, bus_y[line], i * pitch_row + 0.15, line))
        columns[line].append(x)

    # Place the drivers along the row in pin order, each at the first point at
    # least DRIVER_PITCH past the last where its strip can take its gate vias:
    # inside the strip, with the strip as far left in its tier as it goes, or at
    # the strip's right end, with the strip moved right. A gate bar's via keeps
    # 0.2 um off the bar's contacts.
    def apart(run, other):
        (x, low, high, net), (other_x, other_low, other_high, other_net) = run, other
        return (net == other_net or abs(x - other_x) >= 0.5 or low >= other_high + 0.5
                or other_low >= high + 0.5)

    def clear(x, low, high, net):
        return all(apart((x, low, high, net), other) for other in metal3)

    pitch = finger_length + 0.38
    tier_of = {line: tier for tier, names in enumerate(TIERS) for line in names}
    if sorted(tier_of) != sorted(LINES) or sum(len(names) for names in TIERS) != len(LINES):
        fail("TIERS must hold every line once")
    line_of = {pin: line for line, pin in pins.items()}
    if sorted(ROW) != sorted(line_of):
        fail("ROW must hold every driver input once")

    def inside(line, offset):
        width = pitch * units_of(line) + 0.34
        first = TIERS[tier_of[line]][0] == line
        if not (-1.6 if first else 0.3) <= offset <= width + 0.5:
            return False
        contacts = [0.34 + finger_length / 2 + pitch * index for index in range(units_of(line))]
        return all(abs(via - contact) >= 0.2 for via in (offset, offset + 1.1) for contact in contacts)

    placed = {}
    db = 0.6 - DRIVER_PITCH
    for name in ROW:
        line = line_of[name]
        names = TIERS[tier_of[line]]
        width = pitch * units_of(line) + 0.34
        left = names[names.index(line) - 1] if names.index(line) else None
        if left is not None and left not in placed:
            fail(f"the driver of {left} must come before that of {line} in ROW")
        least = placed[left]["x0"] + placed[left]["width"] + 2.4 if left else 0.0
        db = round(db + DRIVER_PITCH, 3)
        while True:
            if db >= 0.6 and inside(line, round(db - least, 3)):
                x0 = least
                break
            if db - width - 0.5 >= least:
                x0 = round(db - width - 0.5, 3)
                break
            db = round(db + 0.005, 3)
        placed[line] = {"tier": tier_of[line], "x0": x0, "width": width, "db": db, "dd": round(db + 1.1, 3)}
        for x, end in zip((db, db + 1.1), gate_ends(tier_of[line])):
            metal3.append((round(x, 3), driver_y + 2.2, end, f"{line} gate"))

    # Drop each bus to its strip on one of the line's own column slots where it
    # can, else at the free point nearest the strip's middle, clear of every
    # Metal3 run drawn so far
    for line in sorted(placed, key=lambda line: (placed[line]["tier"], placed[line]["x0"])):
        item = placed[line]
        x0, width = item["x0"], item["width"]
        low, high = tier_y[item["tier"]] - 1.05, bus_y[line]
        own = [x for x in columns[line] if x0 + 0.3 <= x <= x0 + width - 0.3]
        points = [round(x0 + 0.3 + 0.05 * step, 3) for step in range(int((width - 0.6) / 0.05) + 1)]
        points.sort(key=lambda x: abs(x - (x0 + width / 2)))
        drop = next((x for x in own + points if clear(x, low, high, line)), None)
        if drop is None:
            fail(f"no free point under the strip of {line} for its bus to drop")
        item["drop"] = drop
        metal3.append((drop, low, high, line))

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
        canvas.driver(item["db"] - 0.255, driver_y, pins[line])
        for x, end in zip((item["db"], item["dd"]), gate_ends(item["tier"])):
            vline(x, driver_y + 2.2, end)
    order = sorted(placed, key=lambda line: placed[line]["db"])
    print("driver inputs along the bottom, left to right:",
          " ".join(f"{pins[line]} {placed[line]['db'] - 0.455:.2f}" for line in order))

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


if __name__ == "__main__":
    main()
