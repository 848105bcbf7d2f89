"""Outside-CI configuration tests"""

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import outside_config  # noqa: E402


def test_keeps_cells_and_adds_outside_benches(tmp_path):
    target = tmp_path / "outside.toml"
    outside_config.main([str(target)])
    config = tomllib.loads(target.read_text())
    signoff = tomllib.loads(outside_config.CONFIG.read_text())
    assert config["library"] == signoff["library"]
    assert config["cell"] == signoff["cell"]
    assert "linearity" in [bench["name"] for bench in config["bench"]]
    assert "linearity" not in [bench["name"] for bench in signoff["bench"]]
    assert "spec" not in config


def test_configuration_without_bench_is_an_error():
    with pytest.raises(SystemExit, match="no \\[\\[bench\\]\\]"):
        outside_config.header('include = "limits.toml"\n[library]\ncells = ["a"]\n')
