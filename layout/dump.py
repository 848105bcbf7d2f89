# Bectil dump layout

import pathlib
import sys

from cdl import NetlistError, kit_devices
from draw import Canvas

NETLIST = pathlib.Path("circuits/dump.spice")
OUTPUT = pathlib.Path("build/layout/dump.gds")

EXTENSION = 0.34  # contacted source or drain past the gate
TIE_Y = -1.2  # tie strip's bottom, its pSD 0.38 clear of the strap's diffusion


def fail(message):
    print(f"dump: error: {message}", file=sys.stderr)
    sys.exit(1)


# Read the strap
try:
    ports, devices = kit_devices(NETLIST, "dump")
except NetlistError as error:
    fail(error)
if ports != ["DUMP", "VDD", "VSS"]:
    fail(f"{NETLIST}: ports {' '.join(ports)}, expected DUMP VDD VSS")
if len(devices) != 1:
    fail(f"{NETLIST}: {len(devices)} devices, expected the one strap")
strap = devices[0]
if (strap.model, strap.gate, strap.body, strap.ng) != ("sg13_lv_nmos", "VDD", "VSS", 1) \
        or {strap.drain, strap.source} != {"DUMP", "VSS"}:
    fail(f"{strap.where}: {strap.name} is not an sg13_lv_nmos from DUMP to VSS with gate VDD, "
         "body VSS and ng=1")
if strap.w < 0.3 or strap.l < 0.13:
    fail(f"{strap.where}: w={strap.w:g}u l={strap.l:g}u is below 0.3u by 0.13u")
width, length = strap.w, strap.l
print(f"strap {strap.name}: w = {width:g} um, l = {length:g} um")

canvas = Canvas("dump")
box, cut, pad, stack, pin = canvas.box, canvas.cut, canvas.pad, canvas.stack, canvas.pin
middle = round(width / 0.01) * 0.005
gate_y = round(length / 0.01) * 0.005
source_y, drain_y = -EXTENSION + 0.15, length + EXTENSION - 0.15

# Draw the strap, source below and drain above
box("activ", 0, -EXTENSION, width, length + EXTENSION)
box("poly", -0.5, 0, width + 0.18, length)
canvas.contact_row(0, width, source_y - 0.08)
canvas.contact_row(0, width, drain_y - 0.08)
box("m1", 0.02, drain_y - 0.13, width - 0.02, drain_y + 0.13)

# Contact the gate on a poly pad to the left, clear of the source metal
gate_x = -0.35
box("poly", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
cut("cont", gate_x, gate_y)
pad(gate_x, gate_y)

# Tie the substrate below and run the source down to it
tie_left = gate_x - 0.45
canvas.tie_strip(tie_left, width + 0.3, TIE_Y)
box("psd", tie_left - 0.18, TIE_Y - 0.18, width + 0.48, TIE_Y + 0.48)
box("m1", tie_left, TIE_Y - 0.05, width + 0.3, TIE_Y + 0.35)
box("m1", 0.02, TIE_Y, width - 0.02, source_y + 0.13)

# Stack each net up to Metal3
tie_y = TIE_Y + 0.15
for x, y in ((gate_x, gate_y), (gate_x, tie_y), (middle, drain_y)):
    cut("via1", x, y)
    stack(x, y)

# Put VDD and VSS on the left edge and DUMP on the right
(left, _), (right, _) = canvas.cell.bounding_box()
right = max(right, middle + 0.75)
for name, y, x in (("VDD", gate_y, gate_x), ("VSS", tie_y, gate_x)):
    box("m3", left, y - 0.3, x + 0.15, y + 0.3)
    pin("m3", name, left, y - 0.3, left + 0.6, y + 0.3)
box("m3", middle - 0.15, drain_y - 0.3, right, drain_y + 0.3)
pin("m3", "DUMP", right - 0.6, drain_y - 0.3, right, drain_y + 0.3)

# Write the GDS
canvas.write(OUTPUT)
