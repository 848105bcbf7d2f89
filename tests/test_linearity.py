"""INL and DNL extraction tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bectil.linearity import SweepError, bit_weights, extract, figures, read_sweep, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIGHT = 1e-9
FIGURE_NAMES = ["dnl_max_lsb", "inl_max_lsb", "ifs_ua", "i_code0_na", "dnl_worst_code", "inl_worst_code", "monotonic"]


def load(name, bits=6):
    return extract(read_sweep(CASES / name, bits))


def assert_zero_except(values, expected):
    for code, value in values.items():
        assert value == pytest.approx(expected.get(code, 0.0), abs=TIGHT), f"code {code}"


def ideal_lines(codes=64, lsb=50e-9):
    return [f"{code} {code * lsb:.9e}" for code in range(codes)]


def run_cli(*args, signoff_dir=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "bectil.linearity", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# Exact figures

def test_ideal_sweep_has_no_error():
    result = load("sweep_ideal.txt")
    assert result.lsb == pytest.approx(50e-9, rel=TIGHT)
    assert_zero_except(result.dnl, {})
    assert_zero_except(result.inl, {})
    assert result.monotonic
    assert bit_weights(result.currents) == pytest.approx([1, 2, 4, 8, 16, 32], abs=TIGHT)


def test_staircase_with_falling_step():
    # Code 32 sits 3 LSB low, so the step into it falls by 2 LSB.
    result = load("sweep_staircase.txt")
    assert result.lsb == pytest.approx(50e-9, rel=TIGHT)
    assert_zero_except(result.dnl, {32: -3.0, 33: 3.0})
    assert_zero_except(result.inl, {32: -3.0})
    assert result.dnl_max_lsb == pytest.approx(3.0, abs=TIGHT)
    assert result.inl_max_lsb == pytest.approx(3.0, abs=TIGHT)
    assert (result.dnl_worst_code, result.inl_worst_code) == (32, 32)
    assert not result.monotonic

    values = figures(result)
    assert values["ifs_ua"] == pytest.approx(3.16, abs=TIGHT)
    assert values["i_code0_na"] == pytest.approx(10.0, abs=TIGHT)
    assert values["monotonic"] == 0


def test_shuffled_sweep_is_sorted_by_code():
    shuffled = load("sweep_shuffled.txt")
    ordered = load("sweep_staircase.txt")
    assert shuffled.currents == ordered.currents
    assert figures(shuffled) == figures(ordered)


def test_gain_offset_and_sign():
    # A 48 nA LSB on a 20 nA offset with code 10 raised by 0.25 LSB. A wrong divisor,
    # an LSB taken from the full scale alone or a swapped sign all move these values.
    result = load("sweep_gain.txt")
    assert result.lsb == pytest.approx(48e-9, rel=TIGHT)
    assert_zero_except(result.dnl, {10: 0.25, 11: -0.25})
    assert_zero_except(result.inl, {10: 0.25})
    assert result.dnl_max_lsb == pytest.approx(0.25, abs=TIGHT)
    assert result.inl_max_lsb == pytest.approx(0.25, abs=TIGHT)
    assert (result.dnl_worst_code, result.inl_worst_code) == (10, 10)
    assert figures(result)["ifs_ua"] == pytest.approx(3.044, abs=TIGHT)
    assert figures(result)["i_code0_na"] == pytest.approx(20.0, abs=TIGHT)


def test_swapped_bit_weights_are_caught():
    result = load("sweep_swapped_bits.txt")
    assert result.dnl[8] == pytest.approx(8.0, abs=TIGHT)
    assert result.dnl[16] == pytest.approx(-16.0, abs=TIGHT)
    assert result.dnl_max_lsb > 0.5
    assert result.dnl_worst_code == 16
    assert result.inl_max_lsb == pytest.approx(8.0, abs=TIGHT)
    assert not result.monotonic
    assert bit_weights(result.currents) == pytest.approx([1, 2, 4, 16, 8, 32], abs=TIGHT)


# Worst-code picks

@pytest.mark.parametrize("name, code, sign", [
    ("sweep_pick_p04_m06.txt", 40, -1),
    ("sweep_pick_m06_p04.txt", 20, -1),
    ("sweep_pick_m04_p06.txt", 40, 1),
    ("sweep_pick_p06_m04.txt", 20, 1),
])
def test_worst_pick_in_either_order(name, code, sign):
    result = load(name)
    assert result.inl_worst_code == code
    assert result.dnl_worst_code == code
    assert result.inl[code] == pytest.approx(sign * 0.6, abs=TIGHT)
    assert result.dnl[code] == pytest.approx(sign * 0.6, abs=TIGHT)
    assert result.dnl[code + 1] == pytest.approx(-sign * 0.6, abs=TIGHT)
    assert result.inl_max_lsb == pytest.approx(0.6, abs=TIGHT)
    assert result.dnl_max_lsb == pytest.approx(0.6, abs=TIGHT)


def test_tie_goes_to_lowest_code():
    assert worst({5: 0.5, 3: -0.5, 9: 0.2}) == 3
    assert worst({3: 0.5, 5: -0.5}) == 3
    assert worst({9: -0.1 - 0.2, 4: 0.3}) == 4


# Bad sweeps

@pytest.mark.parametrize("name, line, text", [
    ("sweep_truncated.txt", 42, "missing, first 41"),
    ("sweep_cut_line.txt", 43, "is not a number"),
    ("sweep_garbled.txt", 14, "is not a number"),
    ("sweep_duplicate.txt", 20, "code 17 appears twice"),
    ("sweep_empty.txt", 1, "no data lines"),
])
def test_broken_sweep_file(name, line, text):
    with pytest.raises(SweepError, match=text) as caught:
        read_sweep(CASES / name)
    assert isinstance(caught.value, ValueError)
    assert caught.value.line == line
    assert f"{name}:{line}:" in str(caught.value)


@pytest.mark.parametrize("bad, text", [
    ("5 nan", "not finite"),
    ("5 inf", "not finite"),
    ("5 -1e999", "not finite"),
    ("5.5 2.75e-07", "not an integer"),
    ("five 2.5e-07", "is not a number"),
    ("5 2.5e-07 0", "found 3 fields"),
    ("5", "found 1 fields"),
    ("64 2.5e-07", "outside 0 to 63"),
    ("-1 2.5e-07", "outside 0 to 63"),
])
def test_malformed_line(tmp_path, bad, text):
    lines = ideal_lines()
    lines[5] = bad
    path = tmp_path / "sweep.txt"
    path.write_text("# comment\n" + "\n".join(lines) + "\n")
    with pytest.raises(SweepError, match=text) as caught:
        read_sweep(path)
    assert caught.value.line == 7


def test_missing_file(tmp_path):
    with pytest.raises(SweepError, match="cannot read"):
        read_sweep(tmp_path / "absent.txt")


def test_dead_and_inverted_dac():
    with pytest.raises(ValueError, match="dead or inverted"):
        load("sweep_inverted.txt")
    with pytest.raises(ValueError, match="dead or inverted"):
        extract([1e-9] * 64)


def test_eight_bit_sweep(tmp_path):
    lines = ideal_lines(256)
    lines[128] = f"128 {128.5 * 50e-9:.9e}"
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(reversed(lines)) + "\n")
    result = extract(read_sweep(path, bits=8))
    assert result.lsb == pytest.approx(50e-9, rel=TIGHT)
    assert_zero_except(result.inl, {128: 0.5})
    assert len(bit_weights(result.currents)) == 8
    with pytest.raises(SweepError, match="192 code"):
        read_sweep(CASES / "sweep_ideal.txt", bits=8)


# Command line

def test_cli_prints_figures():
    run = run_cli("tests/cases/sweep_staircase.txt")
    assert run.returncode == 0, run.stderr
    assert "reading tests/cases/sweep_staircase.txt" in run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == FIGURE_NAMES
    values = parse_figures(run.stdout)
    assert values == pytest.approx({"dnl_max_lsb": 3, "inl_max_lsb": 3, "ifs_ua": 3.16, "i_code0_na": 10,
                                    "dnl_worst_code": 32, "inl_worst_code": 32, "monotonic": 0}, abs=1e-6)


def test_cli_prefix_and_signoff_dir(tmp_path):
    shutil.copy(CASES / "sweep_gain.txt", tmp_path / "sweep.txt")
    run = run_cli("--prefix", "ramp_", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    values = parse_figures(run.stdout)
    assert list(values) == ["ramp_" + name for name in FIGURE_NAMES]
    assert values["ramp_inl_max_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert values["ramp_ifs_ua"] == pytest.approx(3.044, abs=1e-6)


def test_cli_needs_file_or_signoff_dir():
    run = run_cli()
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
    assert "=" not in run.stdout


@pytest.mark.parametrize("name", [
    "sweep_truncated.txt", "sweep_cut_line.txt", "sweep_garbled.txt", "sweep_duplicate.txt",
    "sweep_empty.txt", "sweep_inverted.txt", "sweep_absent.txt",
])
def test_cli_rejects_bad_sweep(name):
    run = run_cli(f"tests/cases/{name}")
    assert run.returncode != 0
    assert "=" not in run.stdout
    assert name in run.stderr
