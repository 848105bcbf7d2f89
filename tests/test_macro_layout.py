# Macro assembly script

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("core", "cascode_bias", "input_mirror", "dump")
PORTS = {"VDD": 67, "VSS": 67, "IBIAS": 50, "IOUT": 50, **{f"D{bit}": 10 for bit in range(6)}}


def assemble(tmp_path, blocks):
    """Run the assembly in a folder that holds only the given block layouts."""
    folder = tmp_path / "build" / "layout"
    folder.mkdir(parents=True)
    for name in blocks:
        shutil.copy(ROOT / "build" / "layout" / f"{name}.gds", folder)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "dac6.py")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result, folder / "dac6.gds"


@pytest.fixture(scope="module")
def built():
    for name in BLOCKS:
        if not (ROOT / "build" / "layout" / f"{name}.gds").exists():
            pytest.fail(f"build/layout/{name}.gds is missing; run make layout first")


def test_every_port_is_a_pin_at_the_edge(built, tmp_path):
    result, path = assemble(tmp_path, BLOCKS)
    assert result.returncode == 0
    cell = [cell for cell in gdstk.read_gds(path).top_level() if cell.name == "dac6"][0]
    (left, bottom), (right, top) = cell.bounding_box()
    found = {}
    for label in cell.labels:
        if label.texttype != 2 or label.text not in PORTS:
            continue
        x, y = label.origin
        for shape in cell.polygons:
            (x0, y0), (x1, y1) = shape.bounding_box()
            if (shape.layer, shape.datatype) == (label.layer, 2) and x0 <= x <= x1 and y0 <= y <= y1:
                edge = [abs(x0 - left) < 1e-6, abs(y0 - bottom) < 1e-6, abs(x1 - right) < 1e-6,
                        abs(y1 - top) < 1e-6]
                found[label.text] = (label.layer, any(edge))
    assert found == {port: (layer, True) for port, layer in PORTS.items()}


@pytest.mark.parametrize("missing", BLOCKS)
def test_missing_block_fails(built, tmp_path, missing):
    result, path = assemble(tmp_path, [name for name in BLOCKS if name != missing])
    assert result.returncode != 0
    assert f"build/layout/{missing}.gds is missing" in result.stderr
    assert not path.exists()


def test_block_without_its_pin_fails(built, tmp_path):
    folder = tmp_path / "build" / "layout"
    folder.mkdir(parents=True)
    for name in BLOCKS:
        library = gdstk.read_gds(ROOT / "build" / "layout" / f"{name}.gds")
        if name == "dump":
            cell = library.top_level()[0]
            for label in [label for label in cell.labels if label.text == "DUMP"]:
                cell.remove(label)
        library.write_gds(folder / f"{name}.gds")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "dac6.py")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "dump has no pin DUMP" in result.stderr


def test_frame_names_and_markers(built, tmp_path):
    result, path = assemble(tmp_path, BLOCKS)
    assert result.returncode == 0
    library = gdstk.read_gds(path)
    cell = [cell for cell in library.top_level() if cell.name == "dac6"][0]
    (left, bottom), (right, top) = cell.bounding_box()
    print(f"dac6 from ({left:.3f}, {bottom:.3f}) to ({right:.3f}, {top:.3f})")

    # Lower left at the origin, outline on the site grid
    assert (round(left, 6), round(bottom, 6)) == (0, 0)
    for length, site in ((right, 0.48), (top, 3.78)):
        assert abs(length / site - round(length / site)) < 1e-6
    boundary = [polygon.bounding_box() for polygon in cell.polygons
                if (polygon.layer, polygon.datatype) == (189, 4)]
    assert [tuple(map(tuple, box)) for box in boundary] == [((0, 0), (right, top))]

    # Area within 1.3 times the blocks' bounding boxes
    blocks = 0
    for name in BLOCKS:
        block = gdstk.read_gds(ROOT / "build" / "layout" / f"{name}.gds").top_level()[0]
        (x0, y0), (x1, y1) = block.bounding_box()
        blocks += (x1 - x0) * (y1 - y0)
    print(f"area {right * top:.0f} um2, {right * top / blocks:.3f} times the blocks")
    assert right * top <= 1.3 * blocks

    # Every subcell prefixed, and no marker on the top metals
    assert sorted(other.name for other in cell.dependencies(True)) == sorted(f"dac6_{name}" for name in BLOCKS)
    markers = {(polygon.layer, polygon.datatype) for polygon in cell.get_polygons() if polygon.datatype == 23}
    assert markers == {(8, 23), (10, 23), (30, 23), (50, 23), (67, 23)}
