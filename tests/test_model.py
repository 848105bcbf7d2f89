"""Error and noise model tests"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bectil import decks, model, model_bench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# Mirror ratio
def test_geometry_ratio_by_hand():
    # 1 um by 30 um mirrored from 2 um by 40 um: (1 * 40) / (2 * 30)
    assert model.geometry_ratio(2e-6, 40e-6, 1e-6, 30e-6) == pytest.approx(0.666667, rel=1e-6)
    assert model.geometry_ratio(1e-6, 30e-6, 2e-6, 40e-6) == pytest.approx(1.5, rel=1e-12)


def test_mirror_ratio_by_hand():
    # 0.5 * (1 + 0.05 * 0.7) / (1 + 0.05 * 0.54) = 0.5 * 1.035 / 1.027
    ratio = model.mirror_ratio(0.5, 0.05, 0.54, 0.7)
    assert ratio == pytest.approx(0.503894839, rel=1e-8)
    swapped = model.mirror_ratio(0.5, 0.05, 0.7, 0.54)
    assert swapped == pytest.approx(0.496135266, rel=1e-8)
    assert model.mirror_ratio(0.5, 0.0, 0.54, 0.7) == 0.5


def test_mirror_fit_recovers_geometry_and_lambda():
    geometry, lam, reference, diode = 4 / 3, 0.04, 1.0007e-6, 0.54
    current = [reference * model.mirror_ratio(geometry, lam, diode, vds) for vds in (0.7, 0.9)]
    fitted = model.fit_mirror(reference, diode, 0.7, current[0], 0.9, current[1])
    assert fitted == pytest.approx((geometry, lam), rel=1e-9)


# Unit output resistance
def test_unit_resistance_by_hand():
    # (1.5 + 0.25) uS * 500 MOhm * 300 MOhm + 500 MOhm + 300 MOhm = 262.5 + 0.8 GOhm
    assert model.unit_resistance(1.5e-6, 0.25e-6, 500e6, 300e6) == pytest.approx(263.3e9, rel=1e-9)


def test_unit_resistance_without_body_effect_is_low():
    # gm_c rds_c rds_s + rds_c + rds_s = 225 + 0.8 GOhm, 14 % below the value with gmb
    plain = model.unit_resistance(1.5e-6, 0.0, 500e6, 300e6)
    assert plain == pytest.approx(225.8e9, rel=1e-9)
    assert plain / model.unit_resistance(1.5e-6, 0.25e-6, 500e6, 300e6) == pytest.approx(0.857575, rel=1e-5)


def test_unit_resistance_with_leakage_by_hand():
    # 1 / (1 / 263.3 GOhm + 2 pS) = 1 / 5.79795 pS
    assert model.unit_resistance(1.5e-6, 0.25e-6, 500e6, 300e6, 2e-12) == pytest.approx(172.4747e9, rel=1e-5)


# Unit matching
def test_unit_sigma_by_hand():
    # gm/ID 19, W = 2 um, L = 10 um: VT 9.347e-3, beta 7.379e-4, W 2e-3, L 2e-4
    expected = math.sqrt(9.3470e-3**2 + 7.3790e-4**2 + 2e-3**2 + 2e-4**2)
    assert model.sigma_unit(19.0, 2e-6, 10e-6) == pytest.approx(expected, rel=1e-4)
    assert model.sigma_unit(19.0, 2e-6, 10e-6, "nmos") > model.sigma_unit(19.0, 2e-6, 10e-6)


# Code currents
def test_switch_states_of_both_versions():
    assert model.switch_states(37) == [1, 0, 1, 0, 0, 1]
    # 163 = 1010 0011: binary 0011, ten segments on
    assert model.switch_states(163, model.DAC8) == [1, 1, 0, 0] + [1] * 10 + [0] * 5
    assert model.DAC6.units == 63 and model.DAC8.units == 255


def test_eight_bit_version_is_four_binary_bits_and_fifteen_segments():
    assert model.unit_counts(model.DAC8) == [1, 2, 4, 8] + [16] * 15
    assert model.DAC8.codes == 256 and model.DAC8.replica_units == 80
    assert model.group_names(model.DAC8) == ["A0", "A1", "A2", "A3"] + [f"S{k}" for k in range(15)]


def test_segment_is_the_step_between_codes_16k_by_hand():
    # ideal 12.5 nA units but segment 3 holds 17 units' current; no leakage or bow
    groups = [12.5e-9 * 2**bit for bit in range(4)] + [200e-9] * 15
    groups[4 + 3] = 212.5e-9
    currents = model.code_currents(groups, 0.0, math.inf, version=model.DAC8)
    # code 63: three segments and the 15 binary units, 63 units; code 64: four segments, 65 units
    assert currents[63] == pytest.approx(787.5e-9, rel=1e-12)
    assert currents[64] == pytest.approx(812.5e-9, rel=1e-12)
    assert currents[48] == pytest.approx(600e-9, rel=1e-12)
    recovered, leakage = model.groups_from_major_codes(currents, math.inf, version=model.DAC8)
    assert recovered[4 + 3] == pytest.approx(currents[64] - currents[48], rel=1e-12)
    assert recovered == pytest.approx(groups, rel=1e-12)
    assert leakage == 0.0


def test_code_current_by_hand():
    # code 5 turns on bits 0 and 2 (5 units), 58 units leak 1 pA each,
    # and 5 units of 100 GOhm into 100 kOhm bow by 1 + 5e-6
    groups = [50e-9, 100e-9, 200e-9, 400e-9, 800e-9, 1600e-9]
    current = model.code_current(5, groups, 1e-12, 100e9)
    assert current == pytest.approx((250e-9 + 58e-12) / (1 + 5e-6), rel=1e-12)


def test_major_codes_round_trip():
    groups = [50.3e-9, 99.1e-9, 201.0e-9, 398.7e-9, 801.2e-9, 1597.0e-9]
    currents = model.code_currents(groups, 0.7e-12, 90e9)
    recovered, leakage = model.groups_from_major_codes(currents, 90e9)
    assert recovered == pytest.approx(groups, rel=1e-12)
    assert leakage == pytest.approx(0.7e-12, rel=1e-12)


def test_major_codes_round_trip_with_segments():
    # four binary bits, then fifteen segments of 16 units each a little off
    groups = [12.5e-9 * 2**bit * (1 + 0.003 * bit) for bit in range(4)]
    groups += [200e-9 * (1 + 0.002 * (segment - 7)) for segment in range(15)]
    currents = model.code_currents(groups, 0.3e-12, 400e9, version=model.DAC8)
    assert len(currents) == 256
    recovered, leakage = model.groups_from_major_codes(currents, 400e9, version=model.DAC8)
    assert recovered == pytest.approx(groups, rel=1e-9)
    assert leakage == pytest.approx(0.3e-12, rel=1e-9)
    assert model.weight_sigma(recovered, model.DAC8) > 0


def test_weight_sigma_zero_for_exact_weights_and_sign_free():
    exact = [50e-9 * 2**bit for bit in range(6)]
    assert model.weight_sigma(exact) == pytest.approx(0.0, abs=1e-12)
    high = list(exact)
    high[5] *= 1.01
    low = list(exact)
    low[5] *= 0.99
    assert model.weight_sigma(high) == pytest.approx(model.weight_sigma(low), rel=0.02)
    assert model.weight_sigma(high) > 0.01


# Full scale and noise
def test_full_scale_follows_the_mirror_geometry():
    parameters = model.read_parameters(CASES / "model_parameters.txt")
    nominal = model.full_scale(parameters)
    assert nominal == pytest.approx(3.15e-6, rel=0.03)
    parameters["mirror_geometry"] *= 4 / 3
    assert model.full_scale(parameters) / nominal == pytest.approx(4 / 3, rel=1e-3)


def test_full_scale_falls_with_the_unit_drain_lower_in_vsd():
    parameters = model.read_parameters(CASES / "model_parameters.txt")
    nominal = model.full_scale(parameters)
    parameters["v_a"] += 0.1
    assert model.full_scale(parameters) < nominal


def test_noise_density_by_hand():
    # chain sqrt(1.0^2 - 0.6^2) = 0.8e-13 a unit: sqrt((63 * 0.8e-13)^2 + 63 * 0.36e-26)
    parameters = {"noise_probe": 1e-13, "noise_unit": 0.6e-13}
    assert model.noise_density(parameters) == pytest.approx(5.06245e-12, rel=1e-5)


# Parameter file
def test_parameters_read_back(tmp_path):
    parameters = model.read_parameters(CASES / "model_parameters.txt")
    assert set(parameters) == set(model.PARAMETERS)
    model.write_parameters(tmp_path / "again.txt", parameters, "copy")
    assert model.read_parameters(tmp_path / "again.txt") == pytest.approx(parameters, rel=1e-8)


@pytest.mark.parametrize("name, message", [
    ("model_parameters_missing.txt", "cannot read"),
    ("model_parameters_cut.txt", "missing"),
    ("model_parameters_garbled.txt", "not a number"),
])
def test_bad_parameter_files_fail(name, message):
    with pytest.raises(model.ParameterError, match=message):
        model.read_parameters(CASES / name)


def test_duplicate_and_unknown_parameters_fail(tmp_path):
    text = (CASES / "model_parameters.txt").read_text()
    (tmp_path / "twice.txt").write_text(text + "vdd = 1.2\n")
    with pytest.raises(model.ParameterError, match="twice"):
        model.read_parameters(tmp_path / "twice.txt")
    (tmp_path / "unknown.txt").write_text(text + "vdd_typo = 1.2\n")
    with pytest.raises(model.ParameterError, match="known"):
        model.read_parameters(tmp_path / "unknown.txt")


def test_yield_command_refuses_a_garbled_file():
    print("running the yield command on a garbled parameter file", flush=True)
    result = subprocess.run([sys.executable, "-m", "bectil.model", str(CASES / "model_parameters_garbled.txt"),
                             "--seeds", "10"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number" in result.stderr and "yield" not in result.stdout


# Yield
def test_yield_of_perfect_units():
    result = model.yield_run(model.DAC6, 0.0, 20)
    assert result["dnl_yield"] == result["inl_yield"] == 1.0
    assert result["dnl_worst"] == pytest.approx(0.0, abs=1e-9)


def test_yield_falls_with_sigma():
    good = model.yield_run(model.DAC6, 0.01, 200)
    poor = model.yield_run(model.DAC6, 0.05, 200)
    assert good["dnl_yield"] > poor["dnl_yield"]
    assert poor["dnl_median"] == pytest.approx(5 * good["dnl_median"], rel=0.25)


# Bowl of a placement
SMALL = model.Version("small", 1.0, 2, 2, 4, 1)


def small_placement():
    # 4 by 4 grid, centre 1.5: S0 in the corners, S1 in the middle, A1 and A0 on edge cells
    placement = dict.fromkeys(((row, column) for row in range(4) for column in range(4)))
    for cell in ((0, 0), (0, 3), (3, 0), (3, 3)):
        placement[cell] = "S0"
    for cell in ((1, 1), (1, 2), (2, 1), (2, 2)):
        placement[cell] = "S1"
    placement[(0, 1)] = placement[(3, 2)] = "A1"
    placement[(0, 2)] = "A0"
    return placement


def test_bowl_errors_by_hand():
    # 0.04 (dr^2 + dc^2) / (2 * 1.5^2): corners 0.04, middle 0.04 * 0.5 / 4.5, edges 0.04 * 2.5 / 4.5
    errors = model.bowl_errors(small_placement(), 0.04)
    assert errors == pytest.approx({"S0": 0.04, "S1": 1 / 225, "A1": 1 / 45, "A0": 1 / 45}, rel=1e-12)
    assert model.placement_errors(small_placement(), 0.04, SMALL) == pytest.approx(
        [1 / 45, 1 / 45, 0.04, 1 / 225], rel=1e-12)


def test_bowl_alone_gives_its_dnl_by_hand():
    # groups 46/45, 2 * 46/45, 4 * 1.04, 4 * 226/225, so the endpoint LSB is 46/45 and
    # the step into code 4 is 4.16 - 3 * 46/45: DNL 3.2/46, and -3.2/46 into code 8
    systematic = model.placement_errors(small_placement(), 0.04, SMALL)
    result = model.sample_linearity(SMALL, 0.0, model.random.Random(1), systematic=systematic)
    assert result.lsb == pytest.approx(46 / 45, rel=1e-12)
    assert result.dnl[4] == pytest.approx(3.2 / 46, rel=1e-9)
    assert result.dnl[8] == pytest.approx(-3.2 / 46, rel=1e-9)
    assert (result.dnl_worst_code, result.dnl_max_lsb) == (4, pytest.approx(3.2 / 46, rel=1e-9))


def test_bowl_keeps_each_seed_draws():
    plain = model.yield_run(model.DAC8, 0.0172, 50, seed=3)
    zero = model.yield_run(model.DAC8, 0.0172, 50, seed=3, systematic=[0.0] * 19)
    assert plain == zero
    assert 0 <= plain["dnl_worst_at_segment_edge"] <= 1
    assert "dnl_worst_at_segment_edge" not in model.yield_run(model.DAC6, 0.01, 5)
    with pytest.raises(ValueError, match="12 systematic errors for the 19 groups"):
        model.yield_run(model.DAC8, 0.0172, 5, systematic=[0.0] * 12)


@pytest.mark.parametrize("change, message", [
    (lambda cells: cells.update({(1, 0): "A1"}), "3 units of A1, expected 2"),
    (lambda cells: cells.update({(1, 0): "S2"}), "lines differ from the small version's, first S2"),
    (lambda cells: cells.pop((2, 3)), "not a full 4 by 4 grid, first wrong cell \\(2, 3\\)"),
    (lambda cells: cells.update({(4, 0): None}), "not a full 5 by 5 grid"),
    (lambda cells: cells.update({(0, "1"): None}), "not a \\(row, column\\) pair"),
    (lambda cells: cells.update({(1, 0): 7}), "holds 7, not a line name"),
    (lambda cells: cells.clear(), "empty"),
])
def test_bad_placements_fail(change, message):
    placement = small_placement()
    change(placement)
    with pytest.raises(model.PlacementError, match=message):
        model.placement_errors(placement, 0.01, SMALL)


def test_placement_loads_from_a_script_beside_its_modules(tmp_path):
    (tmp_path / "grid_cells.py").write_text("CELLS = {(0, 0): 'A0', (0, 1): None, (1, 0): None, (1, 1): None}\n")
    (tmp_path / "layout_script.py").write_text("from grid_cells import CELLS\n\n\ndef cells():\n    return CELLS\n\n\n"
                                               "def listed():\n    return list(CELLS)\n")
    script = tmp_path / "layout_script.py"
    assert model.load_placement(f"{script}:cells")[(0, 0)] == "A0"
    with pytest.raises(model.PlacementError, match="no function grid"):
        model.load_placement(f"{script}:grid")
    with pytest.raises(model.PlacementError, match="returned a list"):
        model.load_placement(f"{script}:listed")
    with pytest.raises(model.PlacementError, match="does not exist"):
        model.load_placement(f"{tmp_path / 'absent.py'}:cells")
    with pytest.raises(model.PlacementError, match="PATH:FUNCTION"):
        model.load_placement(str(script))


def test_worst_of_takes_lowest_yield_and_highest_figures():
    runs = [{"seeds": 10, "dnl_yield": 0.9, "dnl_worst": 0.4}, {"seeds": 10, "dnl_yield": 0.8, "dnl_worst": 0.3}]
    assert model.worst_of(runs) == {"dnl_yield": 0.8, "dnl_worst": 0.4}


def test_yield_command_runs_generator_seeds_with_a_bowl():
    print("running the 8-bit yield command on two generator seeds with a bowl", flush=True)
    if not (ROOT / "build/gmid/pmos_tt_27C.txt").exists():
        pytest.fail("build/gmid has no tables, run make tables first")
    command = [sys.executable, "-m", "bectil.model", str(CASES / "model_parameters.txt"), "--version", "8",
               "--seeds", "40", "--generator-seed", "1", "2", "--bowl", "0.01",
               "--placement", f"{CASES / 'placement8.py'}:placement"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = [line.split(" = ") for line in result.stdout.splitlines()]
    names = [name for name, _ in printed]
    assert names.count("generator_seed") == 2 and names.count("dnl_yield") == 2
    assert {"bowl_dnl_max_lsb", "bowl_inl_max_lsb", "worst_dnl_yield", "worst_inl_worst"} <= set(names)
    values = dict(printed)
    assert float(values["bowl_dnl_max_lsb"]) > 0
    assert "W/L 1.5/7.5 um" in result.stderr and "1.000% bowl" in result.stderr

    # a bowl needs its placement
    result = subprocess.run(command[:-2], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "together" in result.stderr


# Bench helpers
def test_top_level_drops_supplied_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\n.ends core\n.SUBCKT dump A\n.ends\n")
    source = tmp_path / "top.spice"
    source.write_text("* top\n.include core.spice\n.include dump.spice\n.subckt top A\n.ends top\n")
    decks.top_level(netlist, source, tmp_path / "out.spice")
    assert ".include" not in (tmp_path / "out.spice").read_text()
    (tmp_path / "bias.spice").write_text(".subckt bias A\n.ends\n")
    source.write_text("* top\n.include core.spice\n.include bias.spice\n")
    decks.top_level(netlist, source, tmp_path / "out.spice")
    assert f".include {tmp_path / 'bias.spice'}" in (tmp_path / "out.spice").read_text()
    source.write_text("* top\n.include core.spice\n.include other.spice\n")
    with pytest.raises(decks.DeckError, match="other.spice"):
        decks.top_level(netlist, source, tmp_path / "out.spice")


def test_top_level_filters_a_nested_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core8 A\n.ends core8\n")
    circuits = tmp_path / "circuits"
    run = tmp_path / "run"
    circuits.mkdir()
    run.mkdir()
    (circuits / "bias.spice").write_text(".subckt bias A\n.ends\n")
    (circuits / "analog.spice").write_text(".include core8.spice\n.include bias.spice\n"
                                           ".subckt analog A\n.ends analog\n")
    (circuits / "top.spice").write_text(".include analog.spice\n.subckt top A\n.ends top\n")
    decks.top_level(netlist, circuits / "top.spice", run / "top.spice")
    assert f".include {run / 'analog.spice'}" in (run / "top.spice").read_text()
    nested = (run / "analog.spice").read_text()
    assert "core8" not in nested
    assert f".include {circuits / 'bias.spice'}" in nested


def test_top_level_left_out_when_the_macro_is_supplied(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dac6 VDD VSS\nM1 a b c d sg13_lv_nmos\n.ends dac6\n")
    source = tmp_path / "dac6.spice"
    source.write_text(".include core.spice\n.subckt dac6 VDD VSS\nXCORE VDD VSS core\n.ends dac6\n")
    decks.top_level(netlist, source, tmp_path / "out.spice")
    text = (tmp_path / "out.spice").read_text()
    assert ".subckt" not in text.lower() and ".include" not in text


def test_forced_file_must_hold_two_rows(tmp_path):
    (tmp_path / "good.txt").write_text(" 0 0.318 3.18e-06\n 0.3 0.618 3.1797e-06\n")
    assert len(model_bench.read_forced(tmp_path / "good.txt")) == 2
    (tmp_path / "cut.txt").write_text(" 0 0.318 3.18e-06\n")
    with pytest.raises(model_bench.BenchError, match="two rows"):
        model_bench.read_forced(tmp_path / "cut.txt")
    (tmp_path / "garbled.txt").write_text(" 0 0.318 3.18e-06\n 0.3 x 3.1797e-06\n")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_forced(tmp_path / "garbled.txt")


def staircase_with_high_msb():
    # bit 5 one unit heavy, no leakage, and a unit resistance so high that the bow vanishes
    groups = [50e-9 * 2**bit for bit in range(5)] + [33 * 50e-9]
    measured = model.code_currents(groups, 0.0, 1e18)
    forced = [[0.0, 0.32, 3.2e-6], [0.3, 0.62, 3.2e-6 - 0.3 * 63 / 1e18]]
    return measured, forced


def test_compare_names_the_sweep_apart_from_the_model():
    measured, forced = staircase_with_high_msb()
    figures = model_bench.compare(measured, forced)
    # endpoint LSB 64 * 50 nA / 63, so code 31 to 32 steps 2 units: 2 * 63 / 64 - 1
    assert figures["sweep_dnl_max_lsb"] == pytest.approx(0.96875, abs=1e-9)
    assert figures["sweep_dnl_worst_code"] == 32
    # codes 31 and 32 sit 31 / 64 LSB off the line, the lower code named
    assert figures["sweep_inl_max_lsb"] == pytest.approx(0.484375, abs=1e-9)
    assert figures["sweep_inl_worst_code"] == 31
    assert figures["sweep_ifs_ua"] == pytest.approx(3.2, rel=1e-9)
    assert figures["sweep_monotonic"] == 1
    # the model rebuilt from the same major codes leaves no error
    assert figures["inl_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["model_inl_max_lsb"] == pytest.approx(0.484375, abs=1e-6)
    assert figures["r_unit_gohm"] == pytest.approx(1e9, rel=1e-3)
    assert not {"dnl_max_lsb", "inl_max_lsb", "ifs_ua", "monotonic"} & set(figures)


def test_compare_refuses_a_short_sweep_and_a_rising_current():
    measured, forced = staircase_with_high_msb()
    with pytest.raises(model_bench.BenchError, match="63 codes"):
        model_bench.compare(measured[:-1], forced)
    with pytest.raises(model_bench.BenchError, match="did not fall"):
        model_bench.compare(measured, [forced[1], forced[0]])


def test_printed_values_refuse_nan():
    assert model_bench.printed_values("fit_vdd = 1.2e+00\nother = 3\n") == {("fit", "vdd"): 1.2}
    with pytest.raises(model_bench.BenchError, match="finite"):
        model_bench.printed_values("fit_vdd = nan\n")


def test_fit_deck_units_match_the_array():
    sys.path.insert(0, str(ROOT / "circuits"))
    import gen_source_array
    deck = (ROOT / "benches" / "model_fit.cir").read_text()
    sizes = dict(re.findall(r"^X([PUO][SC]) \S+ \S+ \S+ \S+ sg13_lv_pmos (.+)$", deck, re.MULTILINE))
    assert len(sizes) == 6
    for name, size in sizes.items():
        assert size == (gen_source_array.SOURCE if name.endswith("S") else gen_source_array.CASCODE), name
    steering = (ROOT / "circuits" / "steering.spice").read_text()
    switch = re.search(r"^XSO0 \S+ \S+ \S+ \S+ sg13_lv_pmos (.+)$", steering, re.MULTILINE).group(1)
    assert re.search(r"^XPW \S+ \S+ \S+ \S+ sg13_lv_pmos (.+)$", deck, re.MULTILINE).group(1) == switch


def test_log_check_refuses_errors_and_count_warnings():
    decks.check_log("Doing analysis at TEMP = 27\nNote: done\n", "run.log")
    with pytest.raises(decks.DeckError, match="Error: no such vector"):
        decks.check_log("Error: no such vector v(x)\n", "run.log")
    with pytest.raises(decks.DeckError, match="mismatched"):
        decks.check_log("Warning: mismatched XSPICE/co-simulator output counts\n", "run.log")
