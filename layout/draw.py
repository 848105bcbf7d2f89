# Bectil layout primitives and the unit cell

import pathlib

import gdstk

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
          "via3": (49, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0), "tm2": (134, 0),
          "via4": (66, 0), "diode": (99, 31)}
PIN_LAYER = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67}
NO_FILL = 23  # datatype that the kit's filler keeps clear
FILL_LAYERS = ("m1", "m2", "m3", "m4", "m5")

BITS = 6
PITCH_X, PITCH_Y = 3.2, 13.0
SLOT = [0.3 + 0.52 * bit for bit in range(BITS)]  # bit line x within a column
TRACK = 0.22  # Metal3 line width
FINGER = 0.88  # 6-bit switch finger pitch, 0.5 gate and 0.38 contacted diffusion

# Source and cascode of Canvas.unit, W and L in um, 6-bit and 8-bit
UNIT_SOURCE = (2.0, 10.0)
UNIT_CASCODE = (1.5, 1.0)
UNIT8_SOURCE = (1.5, 7.5)
UNIT8_CASCODE = (0.5, 1.0)


def pitch_y(source_length):
    """Row pitch of a unit grid whose sources are source_length long."""
    return source_length + 3.0


def gate_y(source_length):
    """Height of a unit's source gate contact, and of its row's VPB line."""
    return 1.84 + source_length / 2


class Canvas:
    """One gdstk cell and the kit-legal shapes drawn into it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1, datatype=None):
        number, default = LAYERS[layer]
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=number, datatype=default if datatype is None else datatype))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def cut(self, layer, x, y):
        self.square(layer, x, y, 0.16 if layer == "cont" else 0.19)

    def contact_row(self, x0, x1, y0, pitch=0.34):
        """Contacts along [x0, x1] of a diffusion, bottom edge at y0; returns their x."""
        count = int((x1 - x0 - 0.30) / pitch + 1e-6) + 1
        start = round(((x0 + x1) - (count - 1) * pitch) / 2 / 0.005) * 0.005
        centres = [start + index * pitch for index in range(count)]
        for x in centres:
            self.cut("cont", x, y0 + 0.08)
        return centres

    def pad(self, x, y, side=0.31):
        self.square("m1", x, y, side)

    def stack(self, x, y):
        """Via2 on a Metal2 pad, for a Metal3 line ending at y."""
        self.box("m2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.cut("via2", x, y)

    def vline(self, x, y0, y1):
        self.box("m3", x - TRACK / 2, min(y0, y1) - 0.145, x + TRACK / 2, max(y0, y1) + 0.145)

    def pin(self, layer, name, x0, y0, x1, y1):
        number = PIN_LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=2))
        for datatype in (2, 25):
            self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number,
                                      texttype=datatype))

    def tie_strip(self, x0, x1, y, contact_pitch=1.0):
        """Tie diffusion 0.3 high with one row of contacts."""
        self.box("activ", x0, y, x1, y + 0.3)
        count = int((x1 - x0 - 0.3) / contact_pitch) + 1
        for index in range(count):
            self.cut("cont", x0 + 0.15 + index * contact_pitch, y + 0.15)

    def tie_ring(self, x0, y0, x1, y1, substrate=True, contact_pitch=1.0):
        """Tie ring 0.3 wide around the box, Metal1 over it and pSD for the substrate."""
        box = self.box
        self.tie_strip(x0 - 0.3, x1 + 0.3, y0 - 0.3, contact_pitch)
        self.tie_strip(x0 - 0.3, x1 + 0.3, y1, contact_pitch)
        for x in (x0 - 0.3, x1):
            box("activ", x, y0, x + 0.3, y1)
            y = y0 - 0.15 + contact_pitch
            while y < y1 - 0.49:
                self.cut("cont", x + 0.15, y)
                y += contact_pitch

        # Cover the ring with Metal1, and with pSD on the substrate
        for layer, grow, side in (("m1", 0.05, 0.4), ("psd", 0.18, 0.66)):
            if layer == "psd" and not substrate:
                continue
            left, bottom, right, top = x0 - 0.3 - grow, y0 - 0.3 - grow, x1 + 0.3 + grow, y1 + 0.3 + grow
            box(layer, left, bottom, right, bottom + side)
            box(layer, left, top - side, right, top)
            box(layer, left, bottom, left + side, top)
            box(layer, right - side, bottom, right, top)

    def unit(self, x, y, bit, cascode_width=UNIT_CASCODE[0], source=UNIT_SOURCE):
        """Source above a 1 um long cascode on one diffusion; bit None is a dummy.

        The source is source = (W, L) and the cascode cascode_width wide. The
        source gate lands on Metal2 at y + gate_y(L) and the cascode gate at
        y + 0.84. A numbered bit takes the drain up to Metal2 and over to
        Via2 at its bit line slot; bit "drain" stops at the Via1 on the drain.
        """
        box, cut = self.box, self.cut
        width, length = source
        top = 1.84 + length
        gate = gate_y(length)
        box("activ", x, y, x + cascode_width, y + 1.5)
        box("activ", x, y + 1.5, x + width, y + top + 0.34)
        box("poly", x - 0.18, y + 0.34, x + 1.87, y + 1.34)
        box("poly", x - 0.18, y + 1.84, x + 2.37, y + top)
        box("psd", x - 0.3, y - 0.18, x + 2.3, y + top + 0.52)

        # Contact the middle node in every cell, so that a dummy can tie it to VDD
        # as its schematic does.
        self.contact_row(x, x + cascode_width, y + 0.07)
        box("m1", x + 0.11, y + 0.03, x + 1.39, y + 0.27)
        self.contact_row(x, x + width, y + 1.57)
        box("m1", x + 0.02, y + 1.53, x + width - 0.02, y + 1.77)
        self.contact_row(x, x + width, y + top + 0.11)

        # gate contacts
        cut("cont", x + 1.72, y + 0.84)
        self.pad(x + 1.72, y + 0.84)
        cut("cont", x + 2.22, y + gate)
        self.pad(x + 2.22, y + gate)

        if bit is None:
            box("m1", x + 0.02, y + 0.03, x + 2.375, y + top + 0.16)
            return
        cut("via1", x + 1.72, y + 0.84)
        cut("via1", x + 2.22, y + gate)
        cut("via1", x + 0.5, y + 0.15)
        if bit == "drain":
            return
        slot = x + SLOT[bit]
        box("m2", min(x + 0.5, slot) - 0.15, y, max(x + 0.5, slot) + 0.15, y + 0.3)
        cut("via2", slot, y + 0.15)

    def rails(self, columns, rows, source_length=UNIT_SOURCE[1]):
        """Row ties and VDD rails of a unit grid, and VPB and VPC along its inner rows.

        The bias lines are strapped on Metal3 at both ends (VPB at x = -2.05 and
        right + 2.05, VPC at -1.45 and right + 1.45), and a Metal1 line at the
        right joins the rails.
        """
        box, cut = self.box, self.cut
        right = columns * PITCH_X
        pitch = pitch_y(source_length)
        gate = gate_y(source_length)
        for i in range(rows):
            y = i * pitch
            self.tie_strip(-0.8, right + 0.8, y + pitch - 0.6)
            box("m1", -1.0, y + pitch - 1.09, right + 1.0, y + pitch - 0.29)
            if 1 <= i <= rows - 2:
                box("m2", -2.2, y + gate - 0.15, right + 2.2, y + gate + 0.15)
                box("m2", -1.6, y + 0.69, right + 1.6, y + 0.99)
                for x in (-2.05, right + 2.05):
                    cut("via2", x, y + gate)
                for x in (-1.45, right + 1.45):
                    cut("via2", x, y + 0.84)

        top = (rows - 2) * pitch
        for x in (-2.05, right + 2.05):
            box("m3", x - 0.15, pitch + gate - 0.15, x + 0.15, top + gate + 0.15)
        for x in (-1.45, right + 1.45):
            box("m3", x - 0.15, pitch + 0.69, x + 0.15, top + 0.99)
        box("m1", right + 0.4, pitch - 1.09, right + 1.0, rows * pitch - 0.29)

    def strip_pair(self, x0, y, fingers, db_x, dd_x, iout_x, dump_x, finger_width=1.0, length=0.5):
        """Output switch above, dump switch below, sharing the sources; returns the strip's width.

        Each finger is finger_width by length (W by L). The output diffusion
        starts at y and the dump diffusion ends at y - 2.1, and the three Metal2
        lines between them carry the bit line (y - 1.05), IOUT (y - 0.45, run
        right to iout_x) and DUMP (y - 1.65, run left to dump_x). The gate
        bars end at db_x and dd_x on either side of the strip.
        """
        box, cut = self.box, self.cut
        pitch = length + 0.38
        width = pitch * fingers + 0.34
        rows = int((finger_width - 0.30) / 0.34 + 1e-6) + 1
        for bottom, sign in ((y, 1), (y - 2.1 - finger_width, -1)):
            box("activ", x0, bottom, x0 + width, bottom + finger_width)
            box("psd", x0 - 0.18, bottom - 0.3, x0 + width + 0.18, bottom + finger_width + 0.3)
            for index in range(fingers):
                gate = x0 + 0.34 + pitch * index
                box("poly", gate, bottom - 0.18 if sign > 0 else bottom - 0.25,
                    gate + length, bottom + finger_width + (0.25 if sign > 0 else 0.18))
            for index in range(fingers + 1):
                contact_x = x0 + 0.07 + pitch * index
                for row in range(rows):
                    row_y = bottom + 0.07 + 0.34 * row
                    box("cont", contact_x, row_y, contact_x + 0.16, row_y + 0.16)

        # Join the gates by bars, output on top and dump below
        for bar_y, end_x in ((y + finger_width + 0.425, db_x), (y - 2.1 - finger_width - 0.425, dd_x)):
            box("poly", x0 + 0.34, bar_y - 0.175, x0 + width - 0.34, bar_y + 0.175)
            for index in range(fingers):
                cut("cont", x0 + 0.34 + length / 2 + pitch * index, bar_y)
            first, last = x0 + 0.34 + length / 2, x0 + 0.34 + length / 2 + pitch * (fingers - 1)
            box("m1", min(first - 0.13, end_x - 0.15), bar_y - 0.13, max(last + 0.13, end_x + 0.15),
                bar_y + 0.13)
            cut("via1", end_x, bar_y)
            self.stack(end_x, bar_y)

        # Take sources to the bit line, drains to IOUT and DUMP
        top, low = y + finger_width - 0.04, y - 2.08 - finger_width
        for index in range(fingers + 1):
            column = x0 + 0.15 + pitch * index
            if index % 2 == 0:
                box("m1", column - 0.11, low, column + 0.11, top)
                cut("via1", column, y - 1.05)
            else:
                box("m1", column - 0.11, y - 0.6, column + 0.11, top)
                cut("via1", column, y - 0.45)
                box("m1", column - 0.11, low, column + 0.11, y - 1.5)
                cut("via1", column, y - 1.65)
        box("m2", x0, y - 1.2, x0 + width, y - 0.9)
        box("m2", x0, y - 0.6, iout_x + 0.15, y - 0.3)
        box("m2", dump_x - 0.15, y - 1.8, x0 + width, y - 1.5)
        return width

    def driver(self, first_gate, y, name):
        """Two inverters, input pin name to DB to DD, drains on Metal3 lines going up."""
        box, cut = self.box, self.cut
        for gate in (first_gate, first_gate + 1.1):
            box("activ", gate - 0.405, y + 0.9, gate + 0.405, y + 1.2)
            box("activ", gate - 0.405, y + 1.9, gate + 0.405, y + 2.5)
            box("poly", gate - 0.065, y + 0.72, gate + 0.065, y + 2.68)
            box("poly", gate - 0.35, y + 1.38, gate + 0.065, y + 1.68)
            cut("cont", gate - 0.2, y + 1.53)
            box("m1", gate - 0.355, y + 1.375, gate - 0.045, y + 1.685)
            for contact_y in (1.05, 2.2):
                cut("cont", gate - 0.255, y + contact_y)
                cut("cont", gate + 0.255, y + contact_y)
            box("m1", gate - 0.365, y, gate - 0.145, y + 1.18)
            box("m1", gate - 0.365, y + 2.07, gate - 0.145, y + 3.0)
            box("m1", gate + 0.145, y + 0.92, gate + 0.365, y + 2.35)
            cut("via1", gate + 0.255, y + 2.2)
            box("m2", gate + 0.105, y + 1.95, gate + 0.405, y + 2.45)
            cut("via2", gate + 0.255, y + 2.2)

        # Join the first output to the second gate, and take the input down to its pin
        box("m1", first_gate + 0.145, y + 1.375, first_gate + 1.055, y + 1.685)
        cut("via1", first_gate - 0.2, y + 1.53)
        box("m2", first_gate - 0.35, y - 0.8, first_gate - 0.05, y + 1.7)
        self.pin("m2", name, first_gate - 0.35, y - 0.8, first_gate - 0.05, y - 0.5)

    def well_tie(self, y, right):
        """NWell tie strip from the VDD line at the left to right, Metal1 over it."""
        self.tie_strip(-0.8, right - 0.2, y)
        self.box("m1", -1.0, y - 0.05, right, y + 0.35)

    def driver_rails(self, y, right):
        """Substrate tie and VSS rail under a driver row at y, well tie and VDD rail above it."""
        box = self.box
        self.well_tie(y + 2.9, right)
        self.tie_strip(-0.8, right - 0.2, y)
        box("psd", -0.98, y - 0.18, right - 0.02, y + 0.48)
        box("m1", -1.0, y - 0.05, right, y + 0.35)
        box("psd", -0.98, y + 1.6, right - 0.02, y + 2.8)

    def no_fill(self, x0, y0, x1, y1, layers=FILL_LAYERS):
        """Keep the kit's diffusion, poly and metal fill off a matched area."""
        for layer in layers:
            self.box(layer, x0, y0, x1, y1, datatype=NO_FILL)

    def write(self, path, library_name="bectil"):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(library_name, unit=1e-6, precision=1e-9)
        library.add(self.cell)
        library.write_gds(path)
        (x_min, y_min), (x_max, y_max) = self.cell.bounding_box()
        print(f"wrote {path}: {x_max - x_min:.2f} x {y_max - y_min:.2f} um, "
              f"{(x_max - x_min) * (y_max - y_min):.0f} um2")
