# Bectil core layout

import pathlib

from draw import BITS, FINGER, PITCH_X, PITCH_Y, SLOT, TRACK, Canvas

# Bit of each cell of the unit grid, top row first (D is the inner dummy).
# Cell (r, c) pairs with (7 - r, 7 - c), and every connection follows this table.
GRID = """
4 5 3 5 4 5 4 5
5 4 5 2 5 3 5 4
4 5 4 5 1 5 3 5
5 3 5 0 5 2 5 4
4 5 2 5 D 5 3 5
5 3 5 1 5 4 5 4
4 5 3 5 2 5 4 5
5 4 5 4 5 3 5 4
"""
SIZE = 10  # grid plus the dummy ring

# Strip pair and driver rows below the array
BUS_Y = [-0.9 - 0.6 * bit for bit in range(BITS)]
TIER_Y = [-6.0, -12.3]
DRIVER_Y = -19.6

OUTPUT = pathlib.Path("build/layout/core.gds")

canvas = Canvas("core")
box, cut, vline, pin, unit = canvas.box, canvas.cut, canvas.vline, canvas.pin, canvas.unit

# Read the grid
rows = [line.split() for line in GRID.strip().splitlines()]
bits = {}
for r, row in enumerate(rows):
    for c, entry in enumerate(row):
        bits[(SIZE - 2 - r, c + 1)] = None if entry == "D" else int(entry)
counts = [sum(1 for bit in bits.values() if bit == k) for k in range(BITS)]
print("units per bit:", " ".join(str(count) for count in counts))

# Draw the array
for i in range(SIZE):
    for j in range(SIZE):
        unit(j * PITCH_X, i * PITCH_Y, bits.get((i, j)))

# Draw row ties, VDD rails and bias lines, strapped at both ends
right = SIZE * PITCH_X
canvas.rails(SIZE, SIZE)
pin("m3", "VPB", -2.2, 60.0, -1.9, 61.0)
pin("m3", "VPC", -1.6, 60.0, -1.3, 61.0)

# Run bit lines down each column to the buses
bus_ends = [[] for _ in range(BITS)]
for j in range(1, SIZE - 1):
    for k in range(BITS):
        rows_k = [i for i in range(SIZE) if bits.get((i, j)) == k]
        if not rows_k:
            continue
        x = j * PITCH_X + SLOT[k]
        vline(x, BUS_Y[k], max(rows_k) * PITCH_Y + 0.15)
        cut("via2", x, BUS_Y[k])
        bus_ends[k].append(x)

# Place strip pairs, bits 0 to 4 in the upper tier and bit 5 below it
tiers = [[0, 1, 2, 3, 4], [5]]
slot_x = {k: [j * PITCH_X + SLOT[k] for j in range(1, SIZE - 1)] for k in range(BITS)}
placed = {}
for tier, tier_bits in enumerate(tiers):
    cursor = 0.0
    for k in tier_bits:
        width = FINGER * 2 ** k + 0.34
        # Drop the bus on the bit's own column slot, where no other bit line runs,
        # and clear of the gate lines that pass up to the tier above.
        passing = [x for other in placed.values() if other["tier"] < tier
                   for x in (other["db"], other["dd"])]
        candidates = [x for x in slot_x[k] if all(abs(x - line) > 0.5 for line in passing)]
        low, high = cursor + 0.3, cursor + width - 0.3
        middle = [x for x in candidates if low <= x <= high]
        if middle:
            drop = min(middle, key=lambda x: abs(x - (low + high) / 2))
        elif high < 3.2 - 0.5 or low > (SIZE - 1) * PITCH_X + 0.5:
            drop = low
        else:
            drop = min(x for x in candidates if x >= low)
        x0 = max(cursor, drop - width + 0.3)
        placed[k] = {"tier": tier, "x0": x0, "width": width, "drop": drop,
                     "db": x0 + width + 0.5, "dd": x0 + width + 1.6}
        cursor = x0 + width + 2.4

iout_x = max(item["dd"] for item in placed.values()) + 0.9
dump_x = -1.45
for k, item in placed.items():
    y = TIER_Y[item["tier"]]
    canvas.strip_pair(item["x0"], y, 2 ** k, item["db"], item["dd"], iout_x, dump_x)
    vline(item["drop"], BUS_Y[k], y - 1.05)
    cut("via2", item["drop"], BUS_Y[k])
    cut("via2", item["drop"], y - 1.05)
    bus_ends[k].append(item["drop"])

# Draw bit buses
for k in range(BITS):
    box("m2", min(bus_ends[k]) - 0.15, BUS_Y[k] - 0.15, max(bus_ends[k]) + 0.15,
        BUS_Y[k] + 0.15)

# Join the tiers' output and dump lines
for x, line_y, name in ((iout_x, -0.45, "IOUT"), (dump_x, -1.65, "DUMP")):
    vline(x, TIER_Y[0] + line_y, TIER_Y[1] + line_y)
    for y in TIER_Y:
        cut("via2", x, y + line_y)
    middle = (TIER_Y[0] + TIER_Y[1]) / 2 + line_y
    pin("m3", name, x - TRACK / 2, middle - 0.3, x + TRACK / 2, middle + 0.3)

# Drivers below, each under its own gate lines
edge = iout_x + 0.6
for k, item in placed.items():
    first_gate = item["db"] - 0.255
    canvas.driver(first_gate, DRIVER_Y, f"D{k}")
    vline(item["db"], DRIVER_Y + 2.2, TIER_Y[item["tier"]] + 1.425)
    vline(item["dd"], DRIVER_Y + 2.2, TIER_Y[item["tier"]] - 3.525)
spans = sorted((item["db"] - 0.66, item["db"] + 1.76) for item in placed.values())
assert all(a[1] + 0.5 < b[0] for a, b in zip(spans, spans[1:])), "drivers overlap"

# Tie the switch and driver wells, and the driver substrate
canvas.well_tie(TIER_Y[0] - 4.4, edge)
canvas.driver_rails(DRIVER_Y, edge)
box("m1", -1.0, DRIVER_Y + 2.85, -0.4, SIZE * PITCH_Y - 0.29)
pin("m1", "VDD", -1.0, 60.0, -0.4, 61.0)
pin("m1", "VSS", -1.0, DRIVER_Y - 0.05, -0.4, DRIVER_Y + 0.35)

# Keep fill off the array and its dummy ring
canvas.no_fill(-0.3, -0.18, right + 0.3, SIZE * PITCH_Y)

# Cover every PMOS with one well
box("nwell", -2.5, DRIVER_Y + 1.55, edge + 0.5, SIZE * PITCH_Y - 0.06)

# Write the GDS
canvas.write(OUTPUT)
