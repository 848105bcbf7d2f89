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
PORTS = {"VDD", "VSS", "VPB", "VPC", "IOUT", "DUMP", *(f"D{bit}" for bit in range(5)),
         *(f"T{segment}" for segment in range(7))}

# Unit grid of the drawn core: 16 by 16 inside a ring of dummies
GRID, PITCH_X, PITCH_Y = 16, 3.2, 10.5
VIA2, METAL3 = (29, 0), (30, 0)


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
    assert sizes == {1: 1, 2: 1, 4: 1, 8: 1, 16: 1, 32: 7}
    single = next(bus for bus, count in Counter(lines.values()).items() if bus and count == 1)
    for (r, c), line in lines.items():
        opposite = lines[(GRID - 1 - r, GRID - 1 - c)]
        assert opposite == line or {opposite, line} == {None, single}, (r, c)


def test_segments_take_whole_column_pairs(drawn):
    _, cell = drawn
    lines = grid_lines(cell)
    counts = Counter(line for line in lines.values() if line is not None)
    for line in (line for line, count in counts.items() if count == 32):
        columns = {c for (r, c), entry in lines.items() if entry == line}
        assert len(columns) == 2 and sum(columns) == GRID - 1


def test_bowl_stays_small_and_gradient_cancels(drawn):
    stdout, _ = drawn
    bowl = [float(value) for value in re.search(r"bowl of 1 %.*: (.*)", stdout).group(1).split()]
    gradient = [float(value) for value in re.search(r"gradient of 1 %.*: (.*)", stdout).group(1).split()]
    assert len(bowl) == len(gradient) == 7
    assert max(abs(value) for value in bowl) < 0.06
    steps = [later - earlier for earlier, later in zip([0.0] + bowl, bowl)]
    assert all(a * b < 0 for a, b in zip(steps, steps[1:]))
    assert max(abs(value) for value in gradient) < 1e-4


def test_every_line_has_its_strip(drawn):
    stdout, _ = drawn
    strips = re.findall(r"^([AS]\d): tier (\d+), x ([\d.]+) to ([\d.]+) um", stdout, re.M)
    widths = {line: float(end) - float(start) for line, _, start, end in strips}
    assert sorted(widths) == [f"A{bit}" for bit in range(5)] + [f"S{segment}" for segment in range(7)]
    for line, width in widths.items():
        fingers = 2 ** int(line[1]) if line[0] == "A" else 32
        assert width == pytest.approx(1.38 * fingers + 0.34, abs=0.01)


@pytest.mark.parametrize("array, steering, message", [
    (None, STEERING, "source_array8.spice: cannot read"),
    (ARRAY[:ARRAY.index("* segment 3")], STEERING, "has no .ends"),
    (ARRAY.replace("XCT3_31 S3 VPC", "XCT3_31 S4 VPC"), STEERING, "S3 has 31 units, the grid draws 32"),
    (ARRAY.replace("XCB2_1 A2 VPC mB2_1 VDD sg13_lv_pmos w=0.5u", "XCB2_1 A2 VPC mB2_1 VDD sg13_lv_pmos w=0.6u"),
     STEERING, "XCB2_1 is w=0.6u"),
    (ARRAY.replace("w=0.5u l=1u", "w=2u l=1u"), STEERING, "cannot be drawn"),
    (ARRAY.replace("XCD68 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1\n", ""), STEERING,
     "devices outside any unit: XSD68"),
    (ARRAY.replace("XSB4_3 mB4_3 VPB", "XSB4_3 mB4_3 VPC"), STEERING, "XSB4_3 has d g s b = mB4_3 VPC"),
    (ARRAY, STEERING.replace("XTO5 IOUT TB5 S5 VDD sg13_lv_pmos w=16u l=1u ng=32",
                             "XTO5 IOUT TB5 S5 VDD sg13_lv_pmos w=16u l=1u ng=16"), "XTO5 is w=16.0u l=1.0u ng=16"),
    (ARRAY, STEERING.replace("XSO0 IOUT DB0 A0 VDD sg13_lv_pmos w=0.5u l=1u",
                             "XSO0 IOUT DB0 A0 VDD sg13_lv_pmos w=0.5u l=0.3u"), "cannot be drawn"),
    (ARRAY, STEERING.replace("XI2P2 DD2 DB2 VDD VDD", "XI2P2 DD2 DB2 VSS VDD"), "XI2P2 has d g s b"),
    (ARRAY, STEERING.replace(".ends steering8", "XEXTRA IOUT DB0 A0 VDD sg13_lv_pmos w=1u l=1u\n.ends steering8"),
     "unexpected devices XEXTRA"),
    (ARRAY, STEERING.replace("XT6N1 TB6 T6 VSS VSS sg13_lv_nmos", "XT6N1 TB6 T6 VSS VSS sg13_lv_nmos_typo"),
     "XT6N1 is not a four-terminal kit MOS"),
], ids=["missing", "cut_short", "unit_on_wrong_segment", "one_cascode_wider", "cascode_too_wide",
        "dummy_half_gone", "source_gate", "segment_switch_fingers", "switch_too_short", "driver_source",
        "extra_switch", "garbled_model"])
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
