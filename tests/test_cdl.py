# Flat CDL for the kit's LVS

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import cdl  # noqa: E402

LEAF = """* leaf
.subckt pair D G VDD
XM1 mid G VDD VDD sg13_lv_pmos w=2u l=10u ng=1
XM2 D G mid VDD sg13_lv_pmos w=1.5u l=1u ng=1
.ends pair
"""

TOP = """* top
.include leaf.spice
.subckt top OUT G VDD
X1 OUT G VDD pair
X2 OUT G VDD pair
.ends top
"""


def write(tmp_path, top=TOP, leaf=LEAF):
    (tmp_path / "leaf.spice").write_text(leaf)
    (tmp_path / "top.spice").write_text(top)
    return tmp_path / "top.spice"


def test_two_levels_flatten_with_local_nets(tmp_path):
    lines = cdl.cdl(write(tmp_path), "top").splitlines()
    assert lines[1] == ".SUBCKT top OUT G VDD"
    assert lines[2:6] == [
        "MX1_M1 X1_mid G VDD VDD sg13_lv_pmos w=2u l=10u ng=1",
        "MX1_M2 OUT G X1_mid VDD sg13_lv_pmos w=1.5u l=1u ng=1",
        "MX2_M1 X2_mid G VDD VDD sg13_lv_pmos w=2u l=10u ng=1",
        "MX2_M2 OUT G X2_mid VDD sg13_lv_pmos w=1.5u l=1u ng=1",
    ]
    assert lines[6] == ".ENDS"


def test_core_has_every_device():
    text = cdl.cdl(ROOT / "circuits" / "core.spice", "core")
    # 63 units of two devices, 6 bits of two switches and four driver devices;
    # the 37 dummy cells have every terminal at VDD and are left out
    assert sum(line.startswith("M") for line in text.splitlines()) == 126 + 36
    assert "MXARRAY_SD0 " not in text and "MXARRAY_S5_31 " in text


def test_shorted_dummy_is_left_out(tmp_path):
    leaf = LEAF + ".subckt dummy VDD\nXD VDD VDD VDD VDD sg13_lv_pmos w=2u l=10u ng=1\n.ends dummy\n"
    top = TOP.replace("X2 OUT G VDD pair", "X2 OUT G VDD pair\nX3 VDD dummy")
    text = cdl.cdl(write(tmp_path, top, leaf), "top")
    assert "X3" not in text and text.count("\nM") == 4


def test_antenna_diode_carries_area_and_perimeter(tmp_path):
    top = TOP.replace("X2 OUT G VDD pair", "X2 OUT G VDD pair\nXANT VSS G dantenna w=0.78u l=480n")
    lines = cdl.cdl(write(tmp_path, top), "top").splitlines()
    assert "DANT VSS G dantenna w=0.78u l=480n a=0.3744p p=2.52u" in lines
    with pytest.raises(cdl.NetlistError, match="needs w and l"):
        cdl.cdl(write(tmp_path, top.replace("l=480n", "l=0.48")), "top")


@pytest.mark.parametrize("top, leaf, message", [
    (TOP.replace("pair\n.ends", "triple\n.ends"), LEAF, "unknown subcircuit"),
    (TOP.replace("X2 OUT G VDD", "X2 OUT G"), LEAF, "has 3 ports, found 2"),
    (TOP, LEAF.replace(".ends pair\n", ""), "has no .ends"),
    (TOP, LEAF.replace("mid G VDD VDD", "mid G VDD"), "needs 4 terminals"),
    (TOP, LEAF.replace("XM1", "R1"), "only X instances"),
])
def test_bad_netlists_fail(tmp_path, top, leaf, message):
    with pytest.raises(cdl.NetlistError, match=message):
        cdl.cdl(write(tmp_path, top, leaf), "top")


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(cdl.NetlistError, match="cannot read"):
        cdl.cdl(tmp_path / "absent.spice", "top")
    with pytest.raises(cdl.NetlistError, match="no subcircuit"):
        cdl.cdl(write(tmp_path), "nothing")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "cdl.py"), str(tmp_path / "absent.spice"),
                             "--top", "top", "--out", str(tmp_path / "x.cdl")], capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr


@pytest.mark.parametrize("text, um", [("2u", 2.0), ("130n", 0.13), ("1e-6", 1.0), ("0.985U", 0.985)])
def test_lengths_in_um(text, um):
    assert cdl.length_um(text, "here") == um


@pytest.mark.parametrize("text", ["1meg", "2x", "0.9875u", "0u"])
def test_lengths_refused(text):
    with pytest.raises(cdl.NetlistError):
        cdl.length_um(text, "here")


def test_kit_devices_of_the_dump():
    ports, devices = cdl.kit_devices(ROOT / "circuits" / "dump.spice", "dump")
    assert ports == ["DUMP", "VDD", "VSS"]
    assert [(d.name, d.drain, d.gate, d.source, d.w, d.l) for d in devices] == [
        ("XMN", "DUMP", "VDD", "VSS", 1.0, 0.13)]
