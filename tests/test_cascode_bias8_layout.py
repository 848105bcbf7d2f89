# 8-bit cascode bias layout script against its netlist

import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = (ROOT / "circuits" / "cascode_bias8.spice").read_text()
GDS = Path("build/layout/cascode_bias8.gds")

sys.path.insert(0, str(ROOT / "layout"))
from draw import LAYERS, PITCH_X, UNIT8_CASCODE, UNIT8_SOURCE, Canvas, pitch_y  # noqa: E402

PITCH_Y = pitch_y(UNIT8_SOURCE[1])

DEVICE_LAYERS = {LAYERS[name] for name in ("activ", "poly", "cont", "psd")}


def draw(tmp_path, netlist):
    """Run the script in a scratch project holding the given netlist."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "circuits").mkdir()
    if netlist is not None:
        (tmp_path / "circuits" / "cascode_bias8.spice").write_text(netlist)
    return subprocess.run([sys.executable, "layout/cascode_bias8.py"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)


def device_shapes(cell, x, y):
    """Activ, poly, contact and pSD boxes of the unit at (x, y), relative to it."""
    shapes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) not in DEVICE_LAYERS:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x - 0.35 <= x0 and x1 <= x + 2.45 and y - 0.2 <= y0 and y1 <= y + UNIT8_SOURCE[1] + 2.37:
            shapes.append((polygon.layer, round(x0 - x, 3), round(y0 - y, 3),
                           round(x1 - x, 3), round(y1 - y, 3)))
    return sorted(shapes)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias8")
    result = draw(folder, NETLIST)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    return result, gdstk.read_gds(folder / GDS).top_level()[0]


def test_committed_netlist_draws(drawn):
    result, cell = drawn
    assert "replica units: 80, XMT 1.5/4.0 um, XMB 40 x 0.5/1.0 um" in result.stdout
    assert "dummy units: 40" in result.stdout
    assert cell.name == "cascode_bias8"
    pins = {label.text for label in cell.labels if label.texttype == 2}
    assert pins == {"VDD", "VPB", "VPC"}


def test_replica_units_match_the_array_unit(drawn):
    _, cell = drawn
    reference = Canvas("reference")
    reference.unit(0, 0, "drain", cascode_width=UNIT8_CASCODE[0], source=UNIT8_SOURCE)
    expected = device_shapes(reference.cell, 0, 0)

    # Check every replica unit and every ring dummy in the 12 by 10 grid
    for row in range(10):
        for column in range(12):
            assert device_shapes(cell, column * PITCH_X, row * PITCH_Y) == expected, (row, column)


def test_stack_sits_beside_the_grid(drawn):
    _, cell = drawn
    (left, bottom), (right, top) = cell.bounding_box()
    assert (round(left, 3), round(bottom, 3)) == (-4.5, -0.6)
    assert top <= 10 * PITCH_Y + 0.01
    assert right - left < 50


def unit_lines(index):
    return (f"XRS{index} rc{index} VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1\n"
            f"XRC{index} VPB VPC rc{index} VDD sg13_lv_pmos w=0.5u l=1u ng=1\n")


def dummy_lines(index):
    return (f"XDS{index} VDD VDD VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=1\n"
            f"XDC{index} VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1\n")


@pytest.mark.parametrize("old, new, message", [
    ("XRC5 VPB VPC rc5 VDD sg13_lv_pmos w=0.5u", "XRC5 VPB VPC rc5 VDD sg13_lv_pmos w=1.5u",
     "XRC5 is w=1.5u l=1.0u ng=1, the unit cell is w=0.5u l=1.0u ng=1"),
    ("XRS63 rc63 VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u", "XRS63 rc63 VPB VDD VDD sg13_lv_pmos w=1.5u l=8u",
     "XRS63 is w=1.5u l=8.0u"),
    ("XRC40 VPB VPC rc40 VDD sg13_lv_pmos w=0.5u l=1u ng=1\n", "", "replica unit 40 needs"),
    (unit_lines(79), "", "79 replica units, the grid holds 80"),
    (".ends", unit_lines(80) + ".ends", "81 replica units, the grid holds 80"),
    ("XRC12 VPB VPC rc12 VDD", "XRC12 VPB VPB rc12 VDD", "XRC12 has g=VPB"),
    ("XMB VPC VPC nt VDD sg13_lv_pmos w=20u l=1u ng=40", "XMB VPC VPC nt VDD sg13_lv_pmos w=40u l=1u ng=80",
     "the VPC stack is 125.46 um tall and overruns"),
    ("XMB VPC VPC nt VDD sg13_lv_pmos w=20u l=1u ng=40", "XMB VPC VPC nt VDD sg13_lv_pmos w=8u l=1u ng=40",
     "XMB finger 0.2/1.0 um cannot be drawn"),
    (".subckt cascode_bias8 VDD VPB VPC", ".subckt cascode_bias8 VDD VPC VPB", "ports VDD VPC VPB"),
    (".subckt cascode_bias8", ".subckt cascode_bias", "no subcircuit cascode_bias8"),
    (".ends cascode_bias8", "", "has no .ends"),
    ("XMT nt VPC VDD VDD sg13_lv_pmos w=1.5u", "XMT nt VPC VDD VDD sg13_lv_pmos w=1.5q",
     "cannot read the length 1.5q"),
    ("XDC7 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1\n", "", "dummy unit 7 needs XDS7 and XDC7"),
    (dummy_lines(39), "", "39 dummy units, the ring holds 40"),
    ("XDS12 VDD VDD VDD VDD", "XDS12 VDD VPB VDD VDD", "XDS12 has g=VPB"),
    ("XDC3 VDD VDD VDD VDD sg13_lv_pmos w=0.5u", "XDC3 VDD VDD VDD VDD sg13_lv_pmos w=1.5u",
     "XDC3 is w=1.5u l=1.0u ng=1, the unit cell is w=0.5u l=1.0u ng=1"),
], ids=["cascode_width", "source_length", "missing_cascode", "missing_unit", "extra_unit",
        "cascode_gate", "stack_too_tall", "stack_finger_narrow", "ports", "cell_name", "cut_short",
        "garbled_width", "dummy_half_gone", "missing_dummy", "dummy_gate", "dummy_cascode_width"])
def test_undrawable_netlist_stops_without_gds(tmp_path, old, new, message):
    netlist = NETLIST.replace(old, new, 1)
    assert netlist != NETLIST
    stale = tmp_path / GDS
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"")
    result = draw(tmp_path, netlist)
    print(result.stderr)
    assert result.returncode == 1
    assert re.search(r"^cascode_bias8: error: .*" + re.escape(message), result.stderr, re.M)
    assert not stale.exists()


def test_missing_netlist_stops_without_gds(tmp_path):
    result = draw(tmp_path, None)
    print(result.stderr)
    assert result.returncode == 1
    assert "cascode_bias8: error: circuits/cascode_bias8.spice: cannot read" in result.stderr
    assert not (tmp_path / GDS).exists()
