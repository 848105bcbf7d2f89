# 8-bit core layout script

import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
ARRAY = (ROOT / "circuits" / "source_array8.spice").read_text()
STEERING = (ROOT / "circuits" / "steering8.spice").read_text()
GDS = Path("build/layout/core8.gds")
PORTS = {"VDD", "VSS", "VPB", "VPC", "IOUT", "DUMP", *(f"D{bit}" for bit in range(4)),
         *(f"T{segment}" for segment in range(15))}

# Unit grid of the drawn core: 16 by 16 inside a ring of dummies
GRID, PITCH_X, PITCH_Y = 16, 3.2, 10.5
VIA2, METAL3 = (29, 0), (30, 0)

sys.path.insert(0, str(ROOT / "layout"))
import core8  # noqa: E402


def draw(tmp_path, array=ARRAY, steering=STEERING):
    """Run the script in a scratch project holding the given netlists."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "circuits").mkdir()
    for name, text in (("source_array8", array), ("steering8", steering)):
        if text is not None:
            (tmp_path / "circuits" / f"{name}.spice").write_text(text)
    result = subprocess.run([sys.executable, "layout/core8.py"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core8")
    result = draw(folder)
    assert result.returncode == 0, result.stderr
    cell = [cell for cell in gdstk.read_gds(folder / GDS).top_level() if cell.name == "core8"][0]
    return result.stdout, cell


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def grid_lines(cell):
    """Group the grid's units by the bus that their column line reaches; None holds the dummies."""
    vias = {(round(x0 + x1, 3) / 2, round(y0 + y1, 3) / 2) for (x0, y0), (x1, y1) in boxes(cell, VIA2)}
    runs = boxes(cell, METAL3)
    lines = {}
    for r in range(GRID):
        for c in range(GRID):
            left, bottom = (c + 1) * PITCH_X, (GRID - r) * PITCH_Y
            drains = [x for x, y in vias if left < x < left + PITCH_X and abs(y - bottom - 0.15) < 1e-3]
            if not drains:
                lines[(r, c)] = None
                continue
            assert len(drains) == 1
            x = drains[0]
            run = [(y0, y1) for (x0, y0), (x1, y1) in runs if x0 < x < x1 and y0 < bottom < y1]
            assert len(run) == 1, f"unit ({r}, {c}) has no single column line"
            lines[(r, c)] = round(run[0][0] + 0.145, 3)
    return lines


def test_every_port_is_a_pin(drawn):
    _, cell = drawn
    assert {label.text for label in cell.labels if label.texttype == 2} == PORTS


def test_lines_are_point_symmetric_with_their_unit_counts(drawn):
    _, cell = drawn
    lines = grid_lines(cell)
    sizes = Counter(Counter(line for line in lines.values() if line is not None).values())
    assert sizes == {1: 1, 2: 1, 4: 1, 8: 1, 16: 15}
    single = next(bus for bus, count in Counter(lines.values()).items() if bus and count == 1)
    for (r, c), line in lines.items():
        opposite = lines[(GRID - 1 - r, GRID - 1 - c)]
        assert opposite == line or {opposite, line} == {None, single}, (r, c)


def test_segments_take_half_column_pairs(drawn):
    _, cell = drawn
    lines = grid_lines(cell)
    counts = Counter(line for line in lines.values() if line is not None)
    for line in (line for line, count in counts.items() if count == 16):
        cells = [(r, c) for (r, c), entry in lines.items() if entry == line]
        columns = Counter(c for _, c in cells)
        assert len(columns) == 2 and sum(columns) == GRID - 1 and set(columns.values()) == {8}
        left = min(columns)
        rows = {r for r, c in cells if c == left}
        assert rows in (set(range(8)), set(range(8, 16)))


def test_drawn_grid_is_the_placement(drawn):
    _, cell = drawn
    lines = grid_lines(cell)
    placement = core8.placement()
    assert sorted(placement) == [(r, c) for r in range(GRID) for c in range(GRID)]
    assert [(r, c) for (r, c), line in placement.items() if line is None] == \
        [(r, c) for (r, c), bus in lines.items() if bus is None]

    # Require the drawn bus of every line to gather exactly its placed units
    bus_of = {}
    for place, line in placement.items():
        if line is not None:
            assert bus_of.setdefault(line, lines[place]) == lines[place], (place, line)
    assert len(set(bus_of.values())) == 19


def test_placement_refuses_a_bad_order():
    with pytest.raises(ValueError, match="each column pair"):
        core8.placement([0] * 15)


def edge_errors(stdout, shape, order):
    pattern = rf"{shape} of 1 %, code error at the segment edges \(LSB\), {order}: (.*)"
    return [float(value) for value in re.search(pattern, stdout).group(1).split()]


def test_bowl_stays_small_and_gradient_cancels(drawn):
    stdout, _ = drawn
    bowl = edge_errors(stdout, "bowl", "turn-on order")
    plain = edge_errors(stdout, "bowl", "column order")
    gradient = edge_errors(stdout, "gradient", "turn-on order")
    assert len(bowl) == len(plain) == len(gradient) == 15
    assert max(abs(value) for value in bowl) < 0.03
    assert max(abs(value) for value in plain) > 5 * max(abs(value) for value in bowl)

    # Require the segments' own bowl errors to alternate in sign, but where
    # two of the nine inner halves must follow each other
    steps = [later - earlier for earlier, later in zip([0.0] + bowl, bowl)]
    assert sum(a * b < 0 for a, b in zip(steps, steps[1:])) >= 12

    # Only bit 0, opposite the inner dummy, is left to a gradient
    assert max(abs(value) for value in gradient) < 1e-3


def test_every_line_has_its_strip(drawn):
    stdout, _ = drawn
    strips = re.findall(r"^([AS]\d+): tier (\d+), x ([\d.]+) to ([\d.]+) um", stdout, re.M)
    widths = {line: float(end) - float(start) for line, _, start, end in strips}
    assert sorted(widths) == sorted([f"A{bit}" for bit in range(4)] + [f"S{segment}" for segment in range(15)])
    for line, width in widths.items():
        fingers = 2 ** int(line[1:]) if line[0] == "A" else 16
        assert width == pytest.approx(1.38 * fingers + 0.34, abs=0.01)


def test_driver_pins_sit_on_the_bottom_edge_in_order(drawn):
    stdout, cell = drawn
    printed = re.search(r"driver inputs along the bottom, left to right: (.*)", stdout).group(1).split()
    names, positions = printed[0::2], [float(x) for x in printed[1::2]]
    assert names == [f"T{segment}" for segment in range(15)] + ["D3", "D2", "D1", "D0"]
    assert positions == sorted(positions)
    assert min(b - a for a, b in zip(positions, positions[1:])) > 2.58

    # Require each pin on Metal2 at the cell's lowest edge, where the printed x says
    (_, bottom), _ = cell.bounding_box()
    pins = {label.text: label.origin for label in cell.labels if label.texttype == 2 and label.layer == 10}
    for name, x in zip(names, positions):
        assert pins[name][0] == pytest.approx(x, abs=0.01)
        shapes = [polygon.bounding_box() for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == (10, 2)
                  and polygon.bounding_box()[0][0] < pins[name][0] < polygon.bounding_box()[1][0]]
        assert shapes and min(y0 for (_, y0), _ in shapes) == pytest.approx(bottom, abs=1e-3)


@pytest.mark.parametrize("array, steering, message", [
    (None, STEERING, "source_array8.spice: cannot read"),
    (ARRAY[:ARRAY.index("* segment 3")], STEERING, "has no .ends"),
    (ARRAY.replace("XCT3_15 S3 VPC", "XCT3_15 S4 VPC"), STEERING, "S3 has 15 units, the grid draws 16"),
    (ARRAY.replace("XCB2_1 A2 VPC mB2_1 VDD sg13_lv_pmos w=0.5u", "XCB2_1 A2 VPC mB2_1 VDD sg13_lv_pmos w=0.6u"),
     STEERING, "XCB2_1 is w=0.6u"),
    (ARRAY.replace("w=0.5u l=1u", "w=2u l=1u"), STEERING, "cannot be drawn"),
    (ARRAY.replace("XCD68 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1\n", ""), STEERING,
     "devices outside any unit: XSD68"),
    (ARRAY.replace("XSB3_3 mB3_3 VPB", "XSB3_3 mB3_3 VPC"), STEERING, "XSB3_3 has d g s b = mB3_3 VPC"),
    (ARRAY, STEERING.replace("XTO5 IOUT TB5 S5 VDD sg13_lv_pmos w=8u l=1u ng=16",
                             "XTO5 IOUT TB5 S5 VDD sg13_lv_pmos w=8u l=1u ng=8"), "XTO5 is w=8.0u l=1.0u ng=8"),
    (ARRAY, STEERING.replace("XSO0 IOUT DB0 A0 VDD sg13_lv_pmos w=0.5u l=1u",
                             "XSO0 IOUT DB0 A0 VDD sg13_lv_pmos w=0.5u l=0.3u"), "cannot be drawn"),
    (ARRAY, STEERING.replace("XI2P2 DD2 DB2 VDD VDD", "XI2P2 DD2 DB2 VSS VDD"), "XI2P2 has d g s b"),
    (ARRAY, STEERING.replace(".ends steering8", "XEXTRA IOUT DB0 A0 VDD sg13_lv_pmos w=1u l=1u\n.ends steering8"),
     "unexpected devices XEXTRA"),
    (ARRAY, STEERING.replace("XT6N1 TB6 T6 VSS VSS sg13_lv_nmos", "XT6N1 TB6 T6 VSS VSS sg13_lv_nmos_typo"),
     "XT6N1 is not a four-terminal kit MOS"),
    (ARRAY.replace(" S14\n", " S14 S15\n", 1), STEERING, "expected VDD VPB VPC A0 A1 A2 A3 S0"),
    (ARRAY, STEERING.replace("D3 T0", "D3 D4 T0", 1), "expected VDD VSS D0 D1 D2 D3 T0"),
    (ARRAY.replace("* segment 14", "XCT14_16 S14 VPC mT14_16 VDD sg13_lv_pmos w=0.5u l=1u ng=1\n"
                   "XST14_16 mT14_16 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1\n* segment 14"),
     STEERING, "S14 has 17 units, the grid draws 16"),
    (ARRAY, STEERING.replace("XTO14 IOUT TB14 S14", "XTO14 IOUT TB14 S13"), "XTO14 has d g s b"),
], ids=["missing", "cut_short", "unit_on_wrong_segment", "one_cascode_wider", "cascode_too_wide",
        "dummy_half_gone", "source_gate", "segment_switch_fingers", "switch_too_short", "driver_source",
        "extra_switch", "garbled_model", "sixteenth_segment", "fifth_binary_driver", "segment_unit_extra",
        "switch_on_wrong_segment"])
def test_bad_netlist_stops_without_gds(tmp_path, array, steering, message):
    if array is not None:
        assert array != ARRAY or steering != STEERING
    stale = tmp_path / GDS
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"")
    result = draw(tmp_path, array, steering)
    assert result.returncode == 1
    assert message in result.stderr
    assert not stale.exists()
