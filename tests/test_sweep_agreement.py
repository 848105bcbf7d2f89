"""Staircase against DC sweep comparison tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sweep_agreement  # noqa: E402

LSB = 50e-9


def write_run(root, bench, seeds, shift=None):
    """One signoff run folder with a sweep a seed. shift = (code, LSB) moves one code."""
    for sample, seed in enumerate(seeds, start=1):
        folder = root / "spec" / bench / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        currents = [code * LSB for code in range(64)]
        if shift:
            currents[shift[0]] += shift[1] * LSB
        lines = ["# code current_a"] + [f"{code} {current:.12e}" for code, current in enumerate(currents)]
        (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
        header = f"* header\n.option seed={seed} method=gear\n"
        if bench == "model":
            (folder / "header.spice").write_text(header)
            (folder / "command.log.cmd").write_text("python3 -m bectil.model_bench agreement\n")
            (folder / "command.log").write_text("done\n")
        else:
            (folder / "run.sp").write_text(header)
            (folder / "run.log").write_text("done\n")
    return root


def test_one_shifted_code_by_hand(tmp_path, capsys):
    print("comparing a sweep with code 32 moved by 2e-4 LSB", flush=True)
    model = write_run(tmp_path / "model", "model", [1, 2])
    dc = write_run(tmp_path / "dc", "linearity", [1, 2], shift=(32, 2e-4))
    assert sweep_agreement.main([str(model), str(dc)]) == 0
    out = capsys.readouterr().out
    # the step into code 32 and out of it both move by 2e-4 LSB, and so does its INL
    assert "DNL of any code: 2.00e-04 LSB at seed 1" in out
    assert "INL of any code: 2.00e-04 LSB at seed 1" in out
    assert "code-63 current: 0.00e+00 LSB" in out
    assert "agree within 0.001 LSB at every code of 2 seeds" in out


def test_a_difference_over_the_tolerance_fails(tmp_path, capsys):
    model = write_run(tmp_path / "model", "model", [1])
    dc = write_run(tmp_path / "dc", "linearity", [1], shift=(63, 0.01))
    assert sweep_agreement.main([str(model), str(dc)]) == 1
    assert "differ by more than 0.001 LSB" in capsys.readouterr().out


def test_unpaired_seeds_fail(tmp_path):
    model = write_run(tmp_path / "model", "model", [1, 2])
    dc = write_run(tmp_path / "dc", "linearity", [1, 3])
    with pytest.raises(SystemExit, match="different seeds, first unpaired 2"):
        sweep_agreement.main([str(model), str(dc)])


def test_missing_sweep_and_seed_fail(tmp_path):
    model = write_run(tmp_path / "model", "model", [1])
    dc = write_run(tmp_path / "dc", "linearity", [1])
    (dc / "spec/linearity/tt_sample_1/sweep.txt").unlink()
    with pytest.raises(SystemExit, match="cannot read sweep"):
        sweep_agreement.main([str(model), str(dc)])
    (model / "spec/model/tt_sample_1/header.spice").write_text("* no seed\n")
    with pytest.raises(SystemExit, match="no '.option seed=' line"):
        sweep_agreement.main([str(model), str(dc)])
    with pytest.raises(SystemExit, match="no tt_sample"):
        sweep_agreement.main([str(tmp_path / "empty"), str(dc)])
