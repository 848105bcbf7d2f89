# Cascode bias layout script against its netlist

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = (ROOT / "circuits" / "cascode_bias.spice").read_text()
GDS = Path("build/layout/cascode_bias.gds")


def draw(tmp_path, netlist):
    """Run the script in a scratch project holding the given netlist."""
    shutil.copytree(ROOT / "layout", tmp_path / "layout",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "cascode_bias.spice").write_text(netlist)
    return subprocess.run([sys.executable, "layout/cascode_bias.py"], cwd=tmp_path,
                          capture_output=True, text=True)


def test_committed_netlist_draws(tmp_path):
    result = draw(tmp_path, NETLIST)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / GDS).is_file()


def test_starved_stack_draws(tmp_path):
    netlist = NETLIST.replace("XMT nt VPC VDD VDD sg13_lv_pmos w=1u l=4u",
                              "XMT nt VPC VDD VDD sg13_lv_pmos w=0.5u l=10u")
    assert netlist != NETLIST
    result = draw(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    assert "XMT 0.5/10.0 um" in result.stdout


@pytest.mark.parametrize("old, new, message", [
    ("XRS7 rc7 VPB VDD VDD sg13_lv_pmos w=2u", "XRS7 rc7 VPB VDD VDD sg13_lv_pmos w=2.5u",
     "XRS7 is w=2.5u"),
    ("XRC3 VPB VPC rc3 VDD sg13_lv_pmos w=1.5u l=1u", "XRC3 VPB VPC rc3 VDD sg13_lv_pmos w=1.5u l=2u",
     "XRC3 is w=1.5u l=2.0u"),
    ("XMB VPC VPC nt VDD", "XMB VPB VPC nt VDD", "XMB has d=VPB"),
    ("XRC19 VPB VPC rc19 VDD sg13_lv_pmos w=1.5u l=1u ng=1\n", "", "replica unit 19"),
    (".ends", "XEXTRA VPC VPC VDD VDD sg13_lv_pmos w=1u l=1u\n.ends", "unexpected devices XEXTRA"),
    ("XMT nt VPC VDD VDD sg13_lv_pmos w=1u l=4u ng=1", "XMT nt VPC VDD VDD sg13_lv_nmos w=1u l=4u ng=1",
     "XMT is not an sg13_lv_pmos"),
], ids=["source_width", "cascode_length", "stack_drain", "missing_cascode", "extra_device",
        "nmos_top"])
def test_undrawable_netlist_stops_without_gds(tmp_path, old, new, message):
    netlist = NETLIST.replace(old, new, 1)
    assert netlist != NETLIST
    stale = tmp_path / GDS
    stale.parent.mkdir(parents=True)
    stale.write_bytes(b"")
    result = draw(tmp_path, netlist)
    print(result.stderr)
    assert result.returncode == 1
    assert re.search(re.escape(message), result.stderr)
    assert not stale.exists()
