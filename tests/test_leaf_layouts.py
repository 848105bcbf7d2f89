# Input mirror and dump layout scripts

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]


def mirror_netlist(widths=("2u", "2u", "1u"), counts=(4, 4, 4), extra=""):
    lines = [".subckt input_mirror IBIAS VPB VPC VSS"]
    for leg, port, width, count in zip("DBC", ("IBIAS", "VPB", "VPC"), widths, counts):
        nets = [port] + [f"n{leg.lower()}{i}" for i in range(1, count)] + ["VSS"]
        for i in range(count):
            lines.append(f"XM{leg}{i + 1} {nets[i]} IBIAS {nets[i + 1]} VSS sg13_lv_nmos "
                         f"w={width} l=10u ng=1")
    return "\n".join(["* mirror variant", *lines, extra, ".ends input_mirror", ""])


def dump_netlist(device="XMN DUMP VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"):
    return f"* dump variant\n.subckt dump DUMP VDD VSS\n{device}\n.ends dump\n"


def draw(tmp_path, block, netlist):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / f"{block}.spice").write_text(netlist)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result, tmp_path / "build" / "layout" / f"{block}.gds"


def pin_edges(path):
    """Edges of the cell's bounding box that each Metal3 pin touches."""
    cell = gdstk.read_gds(path).top_level()[0]
    (left, bottom), (right, top) = cell.bounding_box()
    edges = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != (30, 2):
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert x1 - x0 >= 0.6 - 1e-6 and y1 - y0 >= 0.6 - 1e-6
        name = next(label.text for label in cell.labels
                    if (label.layer, label.texttype) == (30, 2)
                    and x0 <= label.origin[0] <= x1 and y0 <= label.origin[1] <= y1)
        touched = {side for side, hit in (("left", abs(x0 - left) < 1e-6),
                                          ("right", abs(x1 - right) < 1e-6),
                                          ("bottom", abs(y0 - bottom) < 1e-6),
                                          ("top", abs(y1 - top) < 1e-6)) if hit}
        edges.setdefault(name, set()).update(touched)
    return edges


def centroids(output):
    return {line.split()[1].rstrip(":"): float(line.split()[2])
            for line in output.splitlines() if line.startswith("centroid")}


def test_mirror_as_committed(tmp_path):
    result, gds = draw(tmp_path, "input_mirror", (ROOT / "circuits/input_mirror.spice").read_text())
    assert result.returncode == 0 and gds.exists()
    assert pin_edges(gds) == {"IBIAS": {"left"}, "VPB": {"top"}, "VPC": {"top"}, "VSS": {"bottom"}}
    assert centroids(result.stdout)["D"] == centroids(result.stdout)["B"]


def test_mirror_eight_segments_trimmed(tmp_path):
    result, gds = draw(tmp_path, "input_mirror", mirror_netlist(("1u", "0.985u", "0.5u"), (8, 8, 8)))
    assert result.returncode == 0 and gds.exists()
    assert "leg B: 8 segments, w = " + " ".join(["0.985"] * 8) in result.stdout
    assert centroids(result.stdout)["D"] == centroids(result.stdout)["B"]


def test_mirror_replica_leg_one_short(tmp_path):
    result, gds = draw(tmp_path, "input_mirror", mirror_netlist(counts=(4, 3, 4)))
    assert result.returncode == 0 and gds.exists()
    assert "leg B: 3 segments" in result.stdout
    assert pin_edges(gds)["VPB"] == {"top"}


@pytest.mark.parametrize("netlist, message", [
    (mirror_netlist().replace("XMC2 nc1 IBIAS nc2 VSS sg13_lv_nmos",
                              "XMC2 nc1 IBIAS nc2 VSS sg13_lv_pmos"), "not an sg13_lv_nmos segment"),
    (mirror_netlist(extra="XMX nd1 IBIAS VSS VSS sg13_lv_nmos w=2u l=10u ng=1"),
     "does not continue"),
    (mirror_netlist(extra="XMX nq1 IBIAS nq2 VSS sg13_lv_nmos w=2u l=10u ng=1"), "on no leg"),
    (mirror_netlist().replace("XMB2 nb1 IBIAS nb2 VSS sg13_lv_nmos w=2u l=10u",
                              "XMB2 nb1 IBIAS nb2 VSS sg13_lv_nmos w=2u l=5u"), "different lengths"),
    (mirror_netlist().replace("XMD3 nd2 IBIAS", "XMD3 nd2 VPB"), "with gate IBIAS"),
    (mirror_netlist().replace("w=1u", "w=1.0025u"), "5 nm grid"),
    (mirror_netlist().replace("w=1u", "w=0.385u"), "below 0.39u"),
])
def test_mirror_refuses(tmp_path, netlist, message):
    result, gds = draw(tmp_path, "input_mirror", netlist)
    assert result.returncode == 1 and message in result.stderr and not gds.exists()


def test_dump_as_committed(tmp_path):
    result, gds = draw(tmp_path, "dump", (ROOT / "circuits/dump.spice").read_text())
    assert result.returncode == 0 and "w = 1 um, l = 0.13 um" in result.stdout
    edges = pin_edges(gds)
    assert "right" in edges["DUMP"] and "left" in edges["VDD"] and "left" in edges["VSS"]


def test_dump_resized(tmp_path):
    result, gds = draw(tmp_path, "dump", dump_netlist("XMN VSS VDD DUMP VSS sg13_lv_nmos w=3u l=0.5u"))
    assert result.returncode == 0 and gds.exists()
    assert "right" in pin_edges(gds)["DUMP"]


@pytest.mark.parametrize("device, message", [
    ("XMN DUMP VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1", "gate VDD"),
    ("XMN DUMP VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2", "ng=1"),
    ("XMN DUMP VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u", "below 0.3u"),
    ("XMN DUMP VDD VSS VSS sg13_lv_nmos w=1u l=0.13u\nXMM DUMP VDD VSS VSS sg13_lv_nmos w=1u l=0.13u",
     "2 devices"),
    ("RX DUMP VSS 1k", "only X instances"),
])
def test_dump_refuses(tmp_path, device, message):
    result, gds = draw(tmp_path, "dump", dump_netlist(device))
    assert result.returncode == 1 and message in result.stderr and not gds.exists()
