"""8-bit model bench tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bectil import linearity, model, model_bench

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import inl_agreement8  # noqa: E402

UNIT = 12.5e-9
R_UNIT = 150e9


def forced_rows(full_scale, r_unit=R_UNIT, units=255):
    """Code-255 rows at 0 and 0.3 V forced, from an array of units in parallel."""
    output = full_scale * 100e3
    return [[0.0, output, full_scale], [0.3, output + 0.3, full_scale - 0.3 / (r_unit / units)]]


def points_of(groups, leakage=0.0, r_unit=R_UNIT):
    """Transistor currents of the model's 21 codes, made from known groups."""
    currents = model.code_currents(groups, leakage, r_unit, version=model.DAC8)
    points = {code: currents[code] for code in model_bench.MODEL8_CODES}
    return points, forced_rows(currents[255], r_unit)


def ideal_groups():
    return [UNIT * 2**bit for bit in range(4)] + [16 * UNIT] * 15


def levels_at(stimulus, source, time):
    """Level of one PWL code source of the stimulus at a time, in units of vdd."""
    text = stimulus.replace("\n+ ", " ")
    match = re.search(rf"^{source} \S+ 0 dc \S+ pwl\((.*?)\)", text, re.MULTILINE)
    values = match.group(1).split()
    points = [(float(values[k]), 1.0 if values[k + 1] == "{vdd}" else 0.0) for k in range(0, len(values), 2)]
    assert [t for t, _ in points] == sorted(t for t, _ in points), f"{source} goes back in time"
    level = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        if time > t1:
            level = v1
    return level


# Staircase stimulus
def test_stimulus_holds_each_code_at_its_sample():
    print("checking the 21-code staircase at each sample time", flush=True)
    codes = model_bench.MODEL8_CODES
    stimulus = model_bench.code_stimulus(codes)
    assert ".csparam steps = 20" in stimulus
    assert "iout dac8" in stimulus and stimulus.count(" 1k") == 8
    for step, code in enumerate(codes):
        # sampled 10 ns before the next edge, and just after its own edge settles
        for time in ((step + 0.99) * 1e-6, step * 1e-6 + 2e-9):
            bits = [levels_at(stimulus, f"Vc{bit}", time) for bit in range(8)]
            assert bits == [(code >> bit) & 1 for bit in range(8)], f"code {code} at {time:g} s"


def test_stimulus_of_all_codes_counts_up():
    stimulus = model_bench.code_stimulus(range(256))
    assert ".csparam steps = 256" in stimulus
    for code in (0, 1, 127, 128, 143, 144, 255):
        bits = [levels_at(stimulus, f"Vc{bit}", (code + 0.99) * 1e-6) for bit in range(8)]
        assert sum(int(bit) << index for index, bit in enumerate(bits)) == code


def test_stimulus_refuses_bad_codes():
    with pytest.raises(model_bench.BenchError, match="code 256 is not one of the 256 codes"):
        model_bench.code_stimulus([0, 256])
    with pytest.raises(model_bench.BenchError, match="code 1.5"):
        model_bench.code_stimulus([0, 1.5])
    with pytest.raises(model_bench.BenchError, match="at least one code"):
        model_bench.code_stimulus([])


# Staircase file
def test_steps_read_in_order(tmp_path):
    (tmp_path / "staircase.txt").write_text("# step current_a\n 1 2e-08\n 0 1e-10\n 2 3e-08\n")
    assert model_bench.read_steps(tmp_path / "staircase.txt", 3) == [1e-10, 2e-08, 3e-08]


@pytest.mark.parametrize("text, message", [
    ("# step current_a\n 0 1e-10\n 1 2e-08\n", "1 of 3 steps missing, first 2"),
    ("0 1e-10\n 1 2e-08\n 1 2e-08\n 2 3e-08\n", "step 1 appears twice"),
    ("0 1e-10\n 1 x\n 2 3e-08\n", "expected a step and a current"),
    ("0 1e-10\n 1 nan\n 2 3e-08\n", "is not one of 3 steps"),
    ("0 1e-10\n 1 2e-08\n 3 3e-08\n", "step 3 of current 3e-08 is not one of 3 steps"),
    ("0 1e-10 5\n", "expected a step and a current"),
])
def test_bad_staircase_files_fail(tmp_path, text, message):
    (tmp_path / "staircase.txt").write_text(text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_steps(tmp_path / "staircase.txt", 3)
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.read_steps(tmp_path / "none.txt", 3)


# Model from the 21 codes
def test_model_rebuilds_every_code_from_the_21():
    print("rebuilding 256 codes from 21 with leakage and bow", flush=True)
    groups = [UNIT * 2**bit * (1 + 0.01 * (bit - 2)) for bit in range(4)]
    groups += [16 * UNIT * (1 + 0.004 * (segment % 5 - 2)) for segment in range(15)]
    currents = model.code_currents(groups, 0.3e-12, R_UNIT, version=model.DAC8)
    points, forced = points_of(groups, 0.3e-12)
    figures, result = model_bench.model8_figures(points, forced)
    expected = linearity.extract(currents)
    assert result.currents == pytest.approx(currents, rel=1e-9)
    assert figures["dnl_max_lsb"] == pytest.approx(expected.dnl_max_lsb, abs=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(expected.inl_max_lsb, abs=1e-9)
    assert figures["dnl_worst_code"] == expected.dnl_worst_code
    assert figures["r_unit_gohm"] == pytest.approx(150, rel=1e-6)
    assert figures["leakage_per_unit_pa"] == pytest.approx(0.3, rel=1e-9)
    assert figures["code255_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ifs_ua"] == pytest.approx(currents[255] * 1e6, rel=1e-9)


def test_one_heavy_segment_by_hand():
    # segment 6 holds 17 units' current and turns on at code 112, no leakage or bow
    groups = ideal_groups()
    groups[4 + 6] = 17 * UNIT
    currents = model.code_currents(groups, 0.0, math.inf, version=model.DAC8)
    points = {code: currents[code] for code in model_bench.MODEL8_CODES}
    forced = forced_rows(currents[255], r_unit=1e18)
    figures, _ = model_bench.model8_figures(points, forced)
    # 256 units over 255 steps: code 111 to 112 steps 2 units, 2 * 255 / 256 - 1 LSB
    assert figures["dnl_max_lsb"] == pytest.approx(0.9921875, abs=1e-9)
    assert figures["dnl_worst_code"] == 112
    # code 112 sits at 113 units, (255 - 112) / 256 LSB above the line
    assert figures["inl_max_lsb"] == pytest.approx(143 / 256, abs=1e-9)
    assert figures["inl_worst_code"] == 112
    assert figures["monotonic"] == 1


def test_model_needs_exactly_the_21_codes():
    points, forced = points_of(ideal_groups())
    short = dict(points)
    del short[144]
    with pytest.raises(model_bench.BenchError, match="first missing or extra 144"):
        model_bench.model8_figures(short, forced)
    with pytest.raises(model_bench.BenchError, match="first missing or extra 3"):
        model_bench.model8_figures({**points, 3: 3 * UNIT}, forced)
    with pytest.raises(model_bench.BenchError, match="code 32 is not finite"):
        model_bench.model8_figures({**points, 32: math.nan}, forced)


def test_model_refuses_codes_that_do_not_rise():
    points, forced = points_of(ideal_groups())
    # code 80 stuck at code 64's current leaves segment 4 empty and segment 5 doubled
    with pytest.raises(model_bench.BenchError, match=r"S4 of 16 units carries 0\.0\d+ nA against 200 nA"):
        model_bench.model8_figures({**points, 80: points[64]}, forced)
    with pytest.raises(model_bench.BenchError, match="A2 of 4 units carries 0 nA"):
        model_bench.model8_figures({**points, 4: 0.0}, forced)
    # a bit 30 % heavy is a mismatch far outside any seed's, but still a figure
    figures, _ = model_bench.model8_figures({**points, 8: points[8] * 1.3}, forced)
    assert figures["dnl_max_lsb"] > 1


def test_model_refuses_a_forced_current_that_rises():
    points, forced = points_of(ideal_groups())
    with pytest.raises(model_bench.BenchError, match="did not fall"):
        model_bench.model8_figures(points, [forced[1], forced[0]])
    with pytest.raises(model_bench.BenchError, match="did not fall"):
        model_bench.model8_figures(points, [forced[0], forced[0]])


def test_agreement8_compares_every_code():
    groups = ideal_groups()
    groups[4 + 9] = 16.2 * UNIT
    measured = model.code_currents(groups, 0.2e-12, R_UNIT, version=model.DAC8)
    figures, predicted = model_bench.compare(measured, forced_rows(measured[255]), model.DAC8, codes=True)
    assert predicted == pytest.approx(measured, rel=1e-9)
    assert figures["inl_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(model_bench.BenchError, match="255 codes, the 8-bit segmented version has 256"):
        model_bench.compare(measured[:-1], forced_rows(measured[255]), model.DAC8)


# The bench around signoff
def test_bench_names_the_missing_decoder(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core8 VDD VSS\n.ends core8\n")
    with pytest.raises(model_bench.BenchError, match="defines no decoder8, list it in the bench's cells"):
        model_bench.require_decoder(netlist)
    netlist.write_text(".SUBCKT Decoder8 VDD VSS D4 D5 D6 D7\n.ends\n")
    model_bench.require_decoder(netlist)


def fake_ngspice(currents, forced):
    """Stand in for ngspice: write the staircase and forced files that the decks write."""
    def run(folder, title, includes):
        assert Path(includes[-1]).name == "model_staircase.cir"
        assert (folder / "codes.cir").is_file() and (folder / "dac8_top.spice").is_file()
        lines = ["# step current_a"] + [f" {step} {current:.12e}" for step, current in enumerate(currents)]
        (folder / "sweep.txt").write_text("\n".join(lines) + "\n")
        (folder / "forced.txt").write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in forced))
        return ""
    return run


def test_bench_writes_its_codes_and_the_model(tmp_path, monkeypatch):
    print("running model8 on a written staircase", flush=True)
    groups = ideal_groups()
    groups[4 + 2] = 16.5 * UNIT
    points, forced = points_of(groups, 0.3e-12)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt decoder8 VDD VSS\n.ends decoder8\n")
    currents = [points[code] for code in model_bench.MODEL8_CODES]
    monkeypatch.setattr(model_bench, "run_ngspice", fake_ngspice(currents, forced))
    figures = model_bench.model8(tmp_path, tmp_path / "header.spice", netlist)
    assert figures["code255_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    table = inl_agreement8.read_table(tmp_path / "model_inl.txt", 3)
    assert max(abs(row[1]) for row in table.values()) == pytest.approx(figures["inl_max_lsb"], abs=1e-9)
    written = dict(line.split() for line in (tmp_path / "points.txt").read_text().splitlines()[1:])
    assert len(written) == 21 and float(written["48"]) == pytest.approx(points[48], rel=1e-9)

    # a staircase one step short names the missing step
    monkeypatch.setattr(model_bench, "run_ngspice", fake_ngspice(currents[:-1], forced))
    with pytest.raises(model_bench.BenchError, match="1 of 20 steps missing, first 19"):
        model_bench.model8(tmp_path, tmp_path / "header.spice", netlist)


def test_bench_outside_signoff_fails_without_figures():
    env = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "bectil.model_bench", "model8"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and result.stdout == ""


def test_bench_prints_its_note_without_a_figure_of_its_own():
    assert " = " not in model_bench.MODEL8_NOTE and "=" not in model_bench.MODEL8_NOTE
    assert model_bench.MODEL8_NOTE.startswith("note: ") and "model's" in model_bench.MODEL8_NOTE


# Per-code INL of model8 against the linearity8 staircase

def write_agreement_runs(root, seeds, shift=None):
    """model8 and linearity8 run folders of ideal codes. shift = (code, LSB) moves one sweep code."""
    for sample, seed in enumerate(seeds, start=1):
        header = f"* header\n.option seed={seed} method=gear\n"
        inl = [0.0] * 256
        model_folder = root / "model8" / "spec" / "model8" / f"tt_sample_{sample}"
        model_folder.mkdir(parents=True)
        (model_folder / "header.spice").write_text(header)
        lines = ["# code model_current_a model_inl_lsb"]
        lines += [f"{code} {code * UNIT:.10e} {inl[code]:.10e}" for code in range(256)]
        (model_folder / "model_inl.txt").write_text("\n".join(lines) + "\n")
        sweep_folder = root / "linearity8" / "spec" / "linearity8" / f"tt_sample_{sample}"
        sweep_folder.mkdir(parents=True)
        (sweep_folder / "header.spice").write_text(header)
        sweep_inl = list(inl)
        if shift:
            sweep_inl[shift[0]] += shift[1]
        lines = ["# code sweep_current_a model_current_a sweep_inl_lsb model_inl_lsb"]
        lines += [f"{code} {code * UNIT:.10e} {code * UNIT:.10e} {sweep_inl[code]:.10e} 0" for code in range(256)]
        (sweep_folder / "inl.txt").write_text("\n".join(lines) + "\n")
    return root / "model8", root / "linearity8"


def test_agreement_names_the_worst_code_by_hand(tmp_path, capsys):
    print("moving code 144 of every seed's staircase by 0.05 LSB", flush=True)
    model_run, sweep_run = write_agreement_runs(tmp_path, [1, 2], shift=(144, 0.05))
    assert inl_agreement8.main([str(model_run), str(sweep_run)]) == 0
    out = capsys.readouterr().out
    assert "largest per-code INL error of model8: 0.05000 LSB at code 144 of seed 1, 2 seeds" in out
    # the step into code 144 and out of it both move by 0.05 LSB
    assert re.search(r"^   1    0\.00000    0\.05000    0\.00000    0\.05000    0\.05000     144$", out, re.MULTILINE)
    assert "within the 0.15 LSB" in out


def test_agreement_fails_above_the_six_bit_limit(tmp_path, capsys):
    model_run, sweep_run = write_agreement_runs(tmp_path, [1], shift=(255, -0.2))
    assert inl_agreement8.main([str(model_run), str(sweep_run)]) == 1
    assert "above the 0.15 LSB" in capsys.readouterr().out


def test_agreement_refuses_unpaired_and_short_runs(tmp_path):
    model_run, sweep_run = write_agreement_runs(tmp_path / "a", [1, 2])
    other_model, other_sweep = write_agreement_runs(tmp_path / "b", [1, 3])
    with pytest.raises(SystemExit, match="different seeds, first unpaired 2"):
        inl_agreement8.main([str(model_run), str(other_sweep)])
    table = sweep_run / "spec/linearity8/tt_sample_1/inl.txt"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(SystemExit, match="holds 255 of 256 codes"):
        inl_agreement8.main([str(model_run), str(sweep_run)])
    table.write_text("0 1 2 3\n")
    with pytest.raises(SystemExit, match="expected 5 finite numbers"):
        inl_agreement8.main([str(model_run), str(sweep_run)])
    with pytest.raises(SystemExit, match="no tt_sample"):
        inl_agreement8.main([str(tmp_path / "empty"), str(sweep_run)])
