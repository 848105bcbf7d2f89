# Bectil cascode bias layout

import pathlib
import re
import sys

from cdl import NetlistError, kit_devices
from draw import PITCH_X, SLOT, UNIT_CASCODE, UNIT_SOURCE, Canvas, gate_y, pitch_y

# VPC stack fingers, contacted diffusion between gates and at the ends
GAP = 0.5
END = 0.34


class LayoutError(Exception):
    pass


def read_devices(netlist, cell):
    try:
        ports, found = kit_devices(netlist, cell)
    except NetlistError as error:
        raise LayoutError(str(error)) from None
    if ports != ["VDD", "VPB", "VPC"]:
        raise LayoutError(f"{netlist}: ports {' '.join(ports)}, expected VDD VPB VPC")

    devices = {}
    for device in found:
        if device.model != "sg13_lv_pmos":
            raise LayoutError(f"{device.where}: {device.name} is not an sg13_lv_pmos with four terminals")
        devices[device.name.upper()] = {
            "where": device.where,
            "nets": {"d": device.drain, "g": device.gate, "s": device.source, "b": device.body},
            "w": device.w, "l": device.l, "ng": device.ng}
    return devices


def expect(device, name, **nets):
    for terminal, net in nets.items():
        if device["nets"][terminal] != net:
            raise LayoutError(f"{device['where']}: {name} has {terminal}={device['nets'][terminal]}, "
                              f"the layout draws {net}")


def expect_size(device, name, size, fingers=1):
    if (device["w"], device["l"], device["ng"]) != (size[0], size[1], fingers):
        raise LayoutError(f"{device['where']}: {name} is w={device['w']}u l={device['l']}u "
                          f"ng={device['ng']}, the unit cell is w={size[0]}u l={size[1]}u ng={fingers}")


def check(netlist, cell, units, cascode, unit_source=UNIT_SOURCE, dummies=0):
    """Check the netlist against what the script can draw; returns XMT, XMB and XMB's finger width.

    dummies is the number of dummy units (XDS and XDC, every terminal at VDD)
    that the netlist must list for the ring.
    """
    devices = read_devices(netlist, cell)
    for name in ("XMT", "XMB"):
        if name not in devices:
            raise LayoutError(f"{netlist}: no {name} in the VPC stack")
    top, bottom = devices.pop("XMT"), devices.pop("XMB")
    expect(top, "XMT", g="VPC", s="VDD", b="VDD")
    expect(bottom, "XMB", d="VPC", g="VPC", s=top["nets"]["d"], b="VDD")
    if top["nets"]["d"] in ("VDD", "VPB", "VPC"):
        raise LayoutError(f"{top['where']}: XMT drain must be the stack's inner node")
    if top["ng"] != 1:
        raise LayoutError(f"{top['where']}: XMT is drawn as one finger, found ng={top['ng']}")
    finger = round(bottom["w"] / bottom["ng"], 6)
    for name, width, length in (("XMT", top["w"], top["l"]), ("XMB", finger, bottom["l"])):
        if not (0.3 <= width <= 10 and 0.3 <= length <= 10):
            raise LayoutError(f"{name} finger {width}/{length} um cannot be drawn (0.3 to 10 um each)")

    replica = sorted({int(match.group(1)) for name in devices
                      if (match := re.fullmatch(r"XR[SC](\d+)", name))})
    for index in replica:
        source, cascode_device = devices.pop(f"XRS{index}", None), devices.pop(f"XRC{index}", None)
        if source is None or cascode_device is None:
            raise LayoutError(f"{netlist}: replica unit {index} needs XRS{index} and XRC{index}")
        expect(source, f"XRS{index}", g="VPB", s="VDD", b="VDD")
        expect(cascode_device, f"XRC{index}", d="VPB", g="VPC", s=source["nets"]["d"], b="VDD")
        expect_size(source, f"XRS{index}", unit_source)
        expect_size(cascode_device, f"XRC{index}", cascode)

    # Dummy units of the ring
    ring = []
    if dummies:
        ring = sorted({int(match.group(1)) for name in devices
                       if (match := re.fullmatch(r"XD[SC](\d+)", name))})
    for index in ring:
        source, cascode_device = devices.pop(f"XDS{index}", None), devices.pop(f"XDC{index}", None)
        if source is None or cascode_device is None:
            raise LayoutError(f"{netlist}: dummy unit {index} needs XDS{index} and XDC{index}")
        for name, device, size in ((f"XDS{index}", source, unit_source),
                                   (f"XDC{index}", cascode_device, cascode)):
            expect(device, name, d="VDD", g="VDD", s="VDD", b="VDD")
            expect_size(device, name, size)
    if devices:
        raise LayoutError(f"{netlist}: unexpected devices {' '.join(sorted(devices))}")
    if len(replica) != units:
        raise LayoutError(f"{netlist}: {len(replica)} replica units, the grid holds {units}")
    if dummies and len(ring) != dummies:
        raise LayoutError(f"{netlist}: {len(ring)} dummy units, the ring holds {dummies}")
    print(f"replica units: {len(replica)}, XMT {top['w']}/{top['l']} um, "
          f"XMB {bottom['ng']} x {finger}/{bottom['l']} um")
    if dummies:
        print(f"dummy units: {len(ring)}")
    return top, bottom, finger


def draw(cell, columns, rows, cascode_width, top, bottom, finger, source=UNIT_SOURCE):
    """The replica grid in its dummy ring, the VPC stack at its left and the pins at its right."""
    size_x, size_y = columns + 2, rows + 2
    pitch, gate = pitch_y(source[1]), gate_y(source[1])
    canvas = Canvas(cell)
    box, cut, vline, pin = canvas.box, canvas.cut, canvas.vline, canvas.pin
    contact_row, tie_strip, unit = canvas.contact_row, canvas.tie_strip, canvas.unit

    def row_metal(centres, y0, x_from, x_to):
        """Metal1 over a contact row, stretched to reach x_from and x_to."""
        box("m1", min(centres[0] - 0.13, x_from), y0 - 0.04, max(centres[-1] + 0.13, x_to), y0 + 0.2)

    def ladder(x, y, width, length, fingers, gate_x):
        """Fingers stacked upwards on one diffusion; returns contact rows, gate centres and top."""
        height = 2 * END + fingers * length + (fingers - 1) * GAP
        box("activ", x, y, x + width, y + height)
        contact_rows, gates = [], []
        for index in range(fingers):
            gate = y + END + index * (length + GAP)
            box("poly", x - 0.18, gate, gate_x + 0.15, gate + length)
            cut("cont", gate_x, gate + length / 2)
            gates.append(gate + length / 2)
        bottoms = [y + 0.07] + [y + END + k * (length + GAP) - GAP + 0.17
                                for k in range(1, fingers)] + [y + height - 0.23]
        for y0 in bottoms:
            contact_rows.append((contact_row(x, x + width, y0), y0))
        return contact_rows, gates, y + height

    # Draw the replica and its dummy ring
    grid_right = size_x * PITCH_X
    grid_top = size_y * pitch
    for i in range(size_y):
        for j in range(size_x):
            x, y = j * PITCH_X, i * pitch
            if 1 <= i <= rows and 1 <= j <= columns:
                unit(x, y, "drain", cascode_width=cascode_width, source=source)

                # Join the drain to the VPB line of its own row
                slot = x + SLOT[1]
                box("m2", x + 0.35, y, slot + 0.15, y + 0.3)
                cut("via2", slot, y + 0.15)
                vline(slot, y + 0.15, y + gate)
                cut("via2", slot, y + gate)
            else:
                unit(x, y, None, cascode_width=cascode_width, source=source)

    # Draw row ties, VDD rails and bias lines as the core does
    canvas.rails(size_x, size_y, source_length=source[1])

    # Run VDD down both sides, at the right as far as the lower pin
    box("m1", -1.0, pitch - 1.09, -0.4, grid_top - 0.29)
    box("m1", grid_right + 0.4, gate - 0.34, grid_right + 1.0, pitch - 0.29)

    # Place the VPC stack left of the grid, under the bias straps. XMB's fingers
    # lie as the unit's cascode does, gates along x, so that both see one orientation.
    widest = max(top["w"], finger)
    stack_x = -round(widest + 2.0, 3)
    gate_x = stack_x + widest + 0.3
    stack_y = pitch + 0.6

    bottom_rows, bottom_gates, bottom_top = ladder(stack_x, stack_y, finger, bottom["l"],
                                                   bottom["ng"], gate_x)
    top_rows, top_gates, top_top = ladder(stack_x, bottom_top + 0.6, top["w"], top["l"], 1, gate_x)
    if top_top + 1.0 > grid_top:
        raise LayoutError(f"the VPC stack is {top_top - stack_y:.2f} um tall and overruns "
                          f"the replica grid ({grid_top - pitch - 1.6:.2f} um)")
    box("psd", stack_x - 0.3, stack_y - 0.18, gate_x + 0.2, top_top + 0.18)

    # Wire sources to the inner node on the left and drains to VPC on the right
    left_strap = stack_x - 0.55
    inner_rows = bottom_rows[0::2] + top_rows[:1]
    for centres, y0 in inner_rows:
        row_metal(centres, y0, left_strap, centres[-1])
    for centres, y0 in bottom_rows[1::2]:
        row_metal(centres, y0, centres[0], gate_x + 0.12)
    box("m1", left_strap, inner_rows[0][1] - 0.04, left_strap + 0.24, inner_rows[-1][1] + 0.2)
    gate_ends = bottom_gates + top_gates
    box("m1", gate_x - 0.12, gate_ends[0] - 0.13, gate_x + 0.12, gate_ends[-1] + 0.13)

    # Tie the stack's well above and below, joined to the VDD line left of the grid
    tie_top = top_top + 0.22
    tie_bottom = stack_y - 0.6
    for tie_y in (tie_top, tie_bottom):
        tie_strip(stack_x - 0.6, gate_x + 0.5, tie_y)
        box("m1", stack_x - 0.8, tie_y - 0.05, -0.4, tie_y + 0.35)

    # Run XMT's source up into the top tie
    centres, y0 = top_rows[1]
    box("m1", centres[0] - 0.13, y0 - 0.04, centres[-1] + 0.13, tie_top + 0.35)

    # Take VPC from the stack onto the VPC lines that pass its gate strap
    joined = 0
    for i in range(1, rows + 1):
        line_y = i * pitch + 0.84
        if gate_ends[0] + 0.3 < line_y < gate_ends[-1] - 0.3:
            box("m2", gate_x - 0.15, line_y - 0.15, -1.6, line_y + 0.15)
            cut("via1", gate_x, line_y)
            joined += 1
    if not joined:
        raise LayoutError("no VPC line passes the stack's gate strap")

    # Bring VDD, VPB and VPC out to pins at the right edge
    edge = grid_right + 3.1
    for pin_y in (gate, (size_y - 1) * pitch + gate):
        cut("via1", grid_right + 0.7, pin_y)
        box("m2", grid_right + 0.55, pin_y - 0.15, edge - 0.15, pin_y + 0.15)
        cut("via2", edge - 0.3, pin_y)
        box("m3", edge - 0.6, pin_y - 0.3, edge, pin_y + 0.3)
        pin("m3", "VDD", edge - 0.6, pin_y - 0.3, edge, pin_y + 0.3)

    vpb_y = 2 * pitch + gate
    box("m3", grid_right + 1.9, vpb_y - 0.3, edge, vpb_y + 0.3)
    pin("m3", "VPB", edge - 0.6, vpb_y - 0.3, edge, vpb_y + 0.3)

    # Cross the VPB strap on Metal2 to reach the VPC pin
    vpc_y = 3 * pitch + 0.84
    box("m2", grid_right + 1.6, vpc_y - 0.15, edge - 0.15, vpc_y + 0.15)
    cut("via2", edge - 0.3, vpc_y)
    box("m3", edge - 0.6, vpc_y - 0.3, edge, vpc_y + 0.3)
    pin("m3", "VPC", edge - 0.6, vpc_y - 0.3, edge, vpc_y + 0.3)

    # Keep fill off the replica and its dummy ring
    canvas.no_fill(-0.3, -0.18, grid_right + 0.3, grid_top)

    # Cover every PMOS with one well
    box("nwell", stack_x - 1.0, -0.6, edge, grid_top - 0.06)
    return canvas


def build(cell, netlist, output, columns, rows, cascode_width=UNIT_CASCODE[0], source=UNIT_SOURCE,
          dummies=False):
    """Check the netlist, draw the cell and write its GDS, or stop with no GDS left behind.

    With dummies, the netlist lists every dummy unit of the ring.
    """
    netlist, output = pathlib.Path(netlist), pathlib.Path(output)
    try:
        if columns < 1 or rows < 3:
            raise LayoutError(f"a {columns} by {rows} grid cannot be drawn, the pins need 3 rows or more")
        ring = (columns + 2) * (rows + 2) - columns * rows if dummies else 0
        top, bottom, finger = check(netlist, cell, columns * rows, (cascode_width, UNIT_CASCODE[1]), source,
                                    ring)
        canvas = draw(cell, columns, rows, cascode_width, top, bottom, finger, source)
    except LayoutError as error:
        print(f"{cell}: error: {error}", file=sys.stderr)
        output.unlink(missing_ok=True)
        sys.exit(1)
    canvas.write(output)


if __name__ == "__main__":
    build("cascode_bias", "circuits/cascode_bias.spice", "build/layout/cascode_bias.gds",
          columns=5, rows=4)
