# Bectil input mirror layout

import pathlib
import sys

from cdl import NetlistError, kit_devices
from draw import Canvas

NETLIST = pathlib.Path("circuits/input_mirror.spice")
OUTPUT = pathlib.Path("build/layout/input_mirror.gds")

# Leg of each port, in the order of the row
LEGS = {"IBIAS": "D", "VPB": "B", "VPC": "C"}

EXTENSION = 0.34  # contacted source or drain past the gate
GAP = 0.6  # between segments of one gate, room for a gate contact
DUMMY_GAP = 1.0  # beside a dummy, whose own gate is contacted in this gap
TRACK_PITCH = 0.6
MARGIN = 0.8  # channel or spine to the tie ring


def fail(message):
    print(f"input_mirror: error: {message}", file=sys.stderr)
    sys.exit(1)


def follow_legs(ports, devices):
    """Series chain of each leg, from its port down to VSS."""
    if ports != ["IBIAS", "VPB", "VPC", "VSS"]:
        raise NetlistError(f"{NETLIST}: ports {' '.join(ports)}, expected IBIAS VPB VPC VSS")
    for device in devices:
        if (device.model, device.gate, device.body, device.ng) != ("sg13_lv_nmos", "IBIAS", "VSS", 1):
            raise NetlistError(f"{device.where}: {device.name} is not an sg13_lv_nmos segment "
                               "with gate IBIAS, body VSS and ng=1")
    if len({device.l for device in devices}) != 1:
        raise NetlistError(f"{NETLIST}: segments of different lengths share one gate row")

    # Leave room for the gate line between the contact rows, and the kit's 0.09 um2 of Metal1 on a row
    for device in devices:
        if device.l < 1.0 or device.w < 0.39:
            raise NetlistError(f"{device.where}: {device.name} is w={device.w:g}u l={device.l:g}u, "
                               "below 0.39u by 1u")

    # Walk each chain through nets that join exactly two segments
    legs, used = {}, set()
    for port in LEGS:
        chain, net = [], port
        while net != "VSS":
            touching = [d for d in devices if net in (d.drain, d.source) and d.name not in used]
            joined = sum(net in (d.drain, d.source) for d in devices)
            if len(touching) != 1 or (chain and joined != 2):
                raise NetlistError(f"{NETLIST}: net {net} of leg {port} does not continue "
                                   "as one series segment")
            device = touching[0]
            used.add(device.name)
            net = device.source if device.drain == net else device.drain
            if net in ports and net != "VSS":
                raise NetlistError(f"{device.where}: {device.name} joins {port} to port {net}")
            chain.append((device, net))
        legs[LEGS[port]] = chain
    left = sorted(d.name for d in devices if d.name not in used)
    if left:
        raise NetlistError(f"{NETLIST}: {' '.join(left)} on no leg from a port to VSS")
    return legs


def interleave(counts):
    """Common-centroid order: an even spread of each half, mirrored about the middle."""
    half = {leg: count // 2 for leg, count in counts.items()}
    order, placed = [], {leg: 0 for leg in counts}
    for index in range(sum(half.values())):
        leg = max(half, key=lambda k: half[k] * (index + 1) / sum(half.values()) - placed[k])
        order.append(leg)
        placed[leg] += 1
    middle = [leg for leg, count in counts.items() if count % 2]
    return order + middle + order[::-1]


# Read the segments and follow each leg
try:
    ports, devices = kit_devices(NETLIST, "input_mirror")
    legs = follow_legs(ports, devices)
except NetlistError as error:
    fail(error)
length = devices[0].l
for leg, chain in legs.items():
    print(f"leg {leg}: {len(chain)} segments, w = {' '.join(f'{d.w:g}' for d, _ in chain)} um, "
          f"l = {length:g} um")

# Order the row: dummy, interleaved diode and replica sink, dummy, cascode gate sink
pattern = interleave({"D": len(legs["D"]), "B": len(legs["B"])})
queues = {"D": list(range(len(legs["D"]))), "B": list(range(len(legs["B"])))}
row = [("dummy", None)] + [(leg, queues[leg].pop(0)) for leg in pattern] + [("dummy", None)]
row += [("C", index) for index in range(len(legs["C"]))]
print("row:", " ".join("x" if leg == "dummy" else leg for leg, _ in row))
for leg in "DB":
    positions = [i for i, (name, _) in enumerate(row) if name == leg]
    print(f"centroid {leg}: {sum(positions) / len(positions):.2f}")

canvas = Canvas("input_mirror")
box, cut, pad, stack, vline, pin = (canvas.box, canvas.cut, canvas.pad, canvas.stack,
                                    canvas.vline, canvas.pin)
dummy_width = legs["D"][0][0].w
gate_y = round(length / 0.01) * 0.005
top_row, bottom_row = length + EXTENSION - 0.15, -EXTENSION + 0.15

# Place the segments and find the net at each end
columns, cursor = [], 0.0
for index, (leg, position) in enumerate(row):
    if leg == "dummy":
        width, top, bottom = dummy_width, "VSS", "VSS"
    else:
        # Odd nodes of a chain meet at the bottom and even ones at the top, so the
        # port is always on top and VSS follows the segment count.
        device, below = legs[leg][position]
        above = legs[leg][position - 1][1] if position else {"D": "IBIAS", "B": "VPB", "C": "VPC"}[leg]
        top, bottom = (above, below) if position % 2 == 0 else (below, above)
        width = device.w
    if index and (leg == "dummy" or row[index - 1][0] == "dummy"):
        cursor += DUMMY_GAP - GAP
    # Keep the middle on the 5 nm grid, since a trimmed width can put it half a step off
    middle = round((cursor + width / 2) / 0.005) * 0.005
    columns.append({"leg": leg, "x0": cursor, "x1": cursor + width, "x": middle, "top": top,
                    "bottom": bottom})
    cursor += width + GAP

# Draw the segments
for column in columns:
    x0, x1 = column["x0"], column["x1"]
    box("activ", x0, -EXTENSION, x1, length + EXTENSION)
    canvas.contact_row(x0, x1, -EXTENSION + 0.07)
    canvas.contact_row(x0, x1, length + 0.11)
    for y in (top_row, bottom_row):
        box("m1", x0 + 0.02, y - 0.13, x1 - 0.02, y + 0.13)

# Join each gate row's poly, contacted in the gaps on the gate line
islands, gate_contacts = [], []
for column in columns:
    if column["leg"] == "dummy":
        islands.append([])
    elif not islands or not islands[-1]:
        islands.append([column])
    else:
        islands[-1].append(column)
for island in filter(None, islands):
    end = island[-1]["x1"] + (0.18 if len(island) > 1 else 0.45)
    box("poly", island[0]["x0"] - 0.18, 0, end, length)
    gaps = [round((a["x1"] + b["x0"]) / 0.01) * 0.005 for a, b in zip(island, island[1:])]
    gate_contacts += gaps or [island[-1]["x1"] + 0.3]
for x in gate_contacts:
    cut("cont", x, gate_y)
    pad(x, gate_y)
    cut("via1", x, gate_y)

# Tie each dummy's gate, source and drain together, gate contacted on its outer side
dummies = [column for column in columns if column["leg"] == "dummy"]
for column, side in zip(dummies, (-1, 1)):
    x0, x1 = column["x0"], column["x1"]
    contact_x = x0 - 0.3 if side < 0 else x1 + 0.3
    box("poly", x0 - (0.45 if side < 0 else 0.18), 0, x1 + (0.45 if side > 0 else 0.18), length)
    cut("cont", contact_x, gate_y)
    box("m1", min(x0 + 0.02, contact_x - 0.155), bottom_row - 0.13,
        max(x1 - 0.02, contact_x + 0.155), top_row + 0.13)

# Assign channel tracks, top and bottom, first fit from the left
spine_x = columns[0]["x0"] - 0.45 - MARGIN
reaches = {"top": {}, "bottom": {}}
for column in columns:
    for side in ("top", "bottom"):
        net = column[side]
        if net not in ("VSS", "VPB", "VPC"):
            reaches[side].setdefault(net, []).append(column["x"])
reaches["top"]["IBIAS"].append(spine_x)
track_y, track_count = {}, {}
for side, sign, start in (("top", 1, top_row), ("bottom", -1, bottom_row)):
    ends = []
    for net, xs in sorted(reaches[side].items(), key=lambda item: min(item[1])):
        track = next((i for i, end in enumerate(ends) if end + 0.8 < min(xs)), len(ends))
        ends[track:track + 1] = [max(xs)]
        track_y[side, net] = start + sign * (0.75 + track * TRACK_PITCH)
        box("m2", min(xs) - 0.15, track_y[side, net] - 0.15, max(xs) + 0.15,
            track_y[side, net] + 0.15)
    track_count[side] = len(ends)
print(f"channel tracks: {track_count['top']} top, {track_count['bottom']} bottom")

# Place the tie ring clear of the channels
ring_left = spine_x - MARGIN
ring_right = columns[-1]["x1"] + 0.45 + MARGIN
ring_top = top_row + 0.75 + max(track_count["top"] - 1, 0) * TRACK_PITCH + MARGIN
ring_bottom = bottom_row - 0.75 - max(track_count["bottom"] - 1, 0) * TRACK_PITCH - MARGIN
canvas.tie_ring(ring_left, ring_bottom, ring_right, ring_top)

# Run each segment end to its track, to the ring for VSS, or up to a pin
for column in columns:
    x = column["x"]
    for side, row_y, ring_y in (("top", top_row, ring_top + 0.1), ("bottom", bottom_row,
                                                                  ring_bottom - 0.1)):
        net = column[side]
        if net == "VSS":
            box("m1", x - 0.15, row_y, x + 0.15, ring_y)
        elif net in ("VPB", "VPC"):
            cut("via1", x, row_y)
            stack(x, row_y)
            column["pin"] = net
        else:
            y = track_y[side, net]
            box("m1", x - 0.11, row_y, x + 0.11, y + (0.145 if side == "top" else -0.145))
            cut("via1", x, y)

# Take IBIAS down the spine to the gate line
ibias_y = track_y["top", "IBIAS"]
box("m2", spine_x - 0.15, gate_y - 0.15, max(gate_contacts) + 0.15, gate_y + 0.15)
for y in (gate_y, ibias_y):
    stack(spine_x, y)
vline(spine_x, gate_y, ibias_y)

# Keep fill off the interleaved row
canvas.no_fill(dummies[0]["x0"] - 0.45, -EXTENSION, dummies[1]["x1"] + 0.45, length + EXTENSION)

# Put the pins on the edges: IBIAS left, VPB and VPC on top, VSS below
(left, bottom), (right, top) = canvas.cell.bounding_box()
box("m3", left, ibias_y - 0.3, spine_x + 0.11, ibias_y + 0.3)
pin("m3", "IBIAS", left, ibias_y - 0.3, left + 0.6, ibias_y + 0.3)
for column in columns:
    if "pin" in column:
        x = column["x"]
        vline(x, top_row, top - 0.3)
        box("m3", x - 0.3, top - 0.6, x + 0.3, top)
        pin("m3", column["pin"], x - 0.3, top - 0.6, x + 0.3, top)
for x in (ring_left + 1.65, ring_right - 1.65):
    y = ring_bottom - 0.15
    cut("via1", x, y)
    stack(x, y)
    box("m3", x - 0.3, bottom, x + 0.3, bottom + 0.6)
    pin("m3", "VSS", x - 0.3, bottom, x + 0.3, bottom + 0.6)

# Write the GDS
canvas.write(OUTPUT)
