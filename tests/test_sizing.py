# Sizing and error budget

import math
import subprocess
import sys
from pathlib import Path

import pytest

from bectil import sizing

ROOT = Path(__file__).resolve().parents[1]


def test_unit_sigma_by_hand():
    # gm/ID 19, W = 2 um, L = 10 um: VT 9.347e-3, beta 7.38e-4, W 2e-3, L 2e-4
    expected = math.sqrt(9.3470e-3**2 + 7.3790e-4**2 + 2e-3**2 + 2e-4**2)
    assert sizing.sigma_current("pmos", 19.0, 2e-6, 10e-6) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(0.00959, abs=1e-5)


def test_nmos_sigma_uses_its_own_coefficient():
    # gm/ID 6, W = 2 um, stack of 40 um: VT 3.9 mV um over sqrt(80)
    vt = 6 * 3.9e-3 / math.sqrt(80)
    beta = 0.005 / math.sqrt(80)
    expected = math.sqrt(vt**2 + beta**2 + (4e-9 / 2e-6) ** 2 + (2e-9 / 40e-6) ** 2)
    assert sizing.sigma_current("nmos", 6.0, 2e-6, 40e-6) == pytest.approx(expected, rel=1e-6)


def test_stack_averages_segment_geometry():
    # gm/ID 2.7, eight 1 um x 10 um segments: VT and beta over 80 um2, W and L over eight draws
    vt = 2.7 * 3.9e-3 / math.sqrt(80)
    beta = 0.005 / math.sqrt(80)
    geometry = ((4e-9 / 1e-6) ** 2 + (2e-9 / 10e-6) ** 2) / 8
    expected = math.sqrt(vt**2 + beta**2 + geometry)
    assert sizing.sigma_current("nmos", 2.7, 1e-6, 10e-6, segments=8) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.00192, abs=1e-5)


def test_report_on_built_tables():
    tables = ROOT / "build" / "gmid"
    assert tables.is_dir(), "build/gmid is missing, run make tables first"
    print("running the sizing report", flush=True)
    result = subprocess.run([sys.executable, "-m", "bectil.sizing", "--tables", str(tables)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert "unit source          2.00  10.00" in result.stdout
    assert "tt 27 C: gm/ID = " in result.stdout and "ss 0 C: gm/ID = " in result.stdout


def test_report_refuses_missing_tables(tmp_path):
    result = subprocess.run([sys.executable, "-m", "bectil.sizing", "--tables", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "gm/ID" not in result.stdout
