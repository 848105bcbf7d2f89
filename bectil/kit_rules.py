# Kit latch-up and wide-metal rules

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0
GRID = 1e-3

# Round joins are inscribed polygons, so a reach can fall short by this much
ARC_ERROR = 2e-3
SLACK = GRID / 2
SHOWN = 5


@dataclass(frozen=True)
class SpacingRule:
    layer: str
    width: float
    space: float
    run: float

    @property
    def name(self):
        return f"{self.layer} {self.space:g}"


SPACING_RULES = (
    [SpacingRule("Metal1", 0.3, 0.22, 1.0)]
    + [SpacingRule(f"Metal{number}", 0.39, 0.24, 1.0) for number in range(2, 6)]
    + [SpacingRule(f"Metal{number}", 10.0, 0.6, 10.0) for number in range(1, 6)]
    + [SpacingRule("TopMetal2", 5.0, 5.0, 50.0)]
)


class LayoutError(ValueError):
    pass


@dataclass
class Finding:
    name: str
    bar: str
    worst: str
    places: list = field(default_factory=list)

    @property
    def violations(self):
        return len(self.places)

    def line(self):
        text = f"{self.name}: {self.bar}: {self.worst}, {self.violations} violation(s)"
        shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in self.places[:SHOWN])
        more = " ..." if self.violations > SHOWN else ""
        return text + (f" at {shown}{more}" if shown else "")


def check_stream(path):
    # Walk the records to ENDLIB, because gdstk can accept a file cut at a record boundary
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from None
    if data[:4] != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path}: not a GDS file (no HEADER record)")
    position = 0
    while position + 4 <= len(data):
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4 or length % 2:
            raise LayoutError(f"{path}: broken GDS record at byte {position}")
        if data[position + 2] == 0x04:
            return
        position += length
    raise LayoutError(f"{path}: GDS file cut short (no ENDLIB record)")


def read_layers(path, cell_name=None):
    check_stream(path)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    # Pick the top cell
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        cell = cells[0]
    else:
        tops = library.top_level()
        if len(tops) != 1:
            names = sorted(top.name for top in tops)
            listed = ", ".join(names[:SHOWN]) + (" ..." if len(names) > SHOWN else "") if names else "none"
            raise LayoutError(f"{path}: expected one top cell, found {len(names)} ({listed}), name one with --cell")
        cell = tops[0]

    # Flatten into layers
    polygons = cell.get_polygons()
    if not polygons:
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    layers = {}
    for polygon in polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    print(f"read {path}, cell {cell.name}, {len(polygons)} polygons", file=sys.stderr)
    return layers


def boolean(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=GRID)


def grow(polygons, distance):
    # Grow with round joins so that a diagonal reach is a true distance
    points = max(16, math.ceil(math.pi / math.acos(1 - ARC_ERROR / distance)))
    return gdstk.offset(polygons, distance, join="round", tolerance=points, precision=GRID, use_union=True)


def centre(polygon):
    (left, bottom), (right, top) = polygon.bounding_box()
    return ((left + right) / 2, (bottom + top) / 2)


def check_latchup(layers):
    bar = f"N+ outside NWell within {TIE_REACH:g} um of a substrate tie"
    active, implant, wells = (layers.get(key, []) for key in (ACTIV, PSD, NWELL))

    # Keep the NMOS channel in the N+ area, since it is part of the transistor's diffusion and this is the cautious reading
    n_plus = boolean(boolean(active, implant, "not"), wells, "not")
    ties = boolean(boolean(active, implant, "and"), wells, "not")
    if not n_plus:
        return Finding("LU.b", bar, "no N+ area outside an NWell")
    if not ties:
        return Finding("LU.b", bar, "no substrate tie", sorted(centre(area) for area in n_plus))

    # Find N+ beyond reach
    outside = boolean(n_plus, grow(ties, TIE_REACH), "not")
    places = sorted(centre(area) for area in outside)

    # Bisect for the farthest N+ point
    corners = np.array([box for polygon in n_plus + ties for box in polygon.bounding_box()])
    low, high = 0.0, float(np.hypot(*np.ptp(corners, axis=0)))
    while high - low > GRID:
        middle = (low + high) / 2
        if not boolean(n_plus, grow(ties, middle), "not"):
            high = middle
        else:
            low = middle
    return Finding("LU.b", bar, f"farthest {high:.3f} um", places)


def facing_edges(polygon):
    # Skip the paired cut edges that gdstk uses to join a hole to its outline
    points = polygon.points
    following = np.roll(points, -1, axis=0)
    x, y = points.T
    clockwise = np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y) < 0
    keys = {(tuple(np.round(a, 6)), tuple(np.round(b, 6))) for a, b in zip(points, following)}
    for start, end in zip(points, following):
        if (tuple(np.round(end, 6)), tuple(np.round(start, 6))) in keys:
            continue
        length = np.hypot(*(end - start))
        if length <= SLACK:
            continue
        direction = (end - start) / length
        normal = np.array([-direction[1], direction[0]]) if clockwise else np.array([direction[1], -direction[0]])
        yield start, end, direction, normal


def check_spacing(rule, layers):
    # Spacing inside one polygon (a notch) is not measured, only the space to other shapes
    bar = f"space {rule.space:g} um beside a line wider than {rule.width:g} um over a run above {rule.run:g} um"
    shapes = boolean(layers.get(METALS[rule.layer], []), [], "or")
    if not shapes:
        return Finding(rule.name, bar, f"no {rule.layer}")

    wide_parts = 0
    found = []
    for index, shape in enumerate(shapes):
        # Open the shape by half the width bar
        half = rule.width / 2
        wide = gdstk.offset(gdstk.offset(shape, -half, join="miter", precision=GRID),
                            half, join="miter", precision=GRID)
        wide = boolean(wide, shape, "and")
        if not wide:
            continue
        wide_parts += len(wide)

        # Collect nearby shapes
        (left, bottom), (right, top) = shape.bounding_box()
        others = []
        for other_index, other in enumerate(shapes):
            (other_left, other_bottom), (other_right, other_top) = other.bounding_box()
            if other_index != index and other_left < right + rule.space and other_right > left - rule.space \
                    and other_bottom < top + rule.space and other_top > bottom - rule.space:
                others.append(other)
        if not others:
            continue

        # Sweep each wide edge outward by the space and measure what it meets
        for part in wide:
            for start, end, direction, normal in facing_edges(part):
                strip = gdstk.Polygon([start, end, end + normal * rule.space, start + normal * rule.space])
                for piece in boolean(strip, others, "and"):
                    offsets = piece.points - start
                    run = float(np.ptp(offsets @ direction))
                    if run > rule.run + SLACK:
                        found.append((float(np.min(offsets @ normal)), run, centre(piece)))

    if not wide_parts:
        return Finding(rule.name, bar, f"no {rule.layer} line wider than {rule.width:g} um")
    if not found:
        return Finding(rule.name, bar, f"{wide_parts} wide part(s), no space under {rule.space:g} um")
    gap, run, _ = min(found)
    places = sorted(place for _, _, place in found)
    return Finding(rule.name, bar, f"{wide_parts} wide part(s), closest {gap:.3f} um over {run:.3f} um", places)


def measure(path, cell_name=None):
    layers = read_layers(path, cell_name)
    findings = [check_latchup(layers)]
    for rule in SPACING_RULES:
        findings.append(check_spacing(rule, layers))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.kit_rules",
                                     description="LU.b and wide-metal spacing of a GDS layout.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    # Measure every rule before printing
    try:
        findings = measure(args.gds, args.cell)
    except LayoutError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2

    # Print the findings and the verdict
    for finding in findings:
        print(finding.line())
    broken = [finding.name for finding in findings if finding.violations]
    if broken:
        print(f"verdict: FAIL, {len(broken)} of {len(findings)} rules broken ({', '.join(broken)})")
        return 1
    print(f"verdict: PASS, all {len(findings)} rules hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
