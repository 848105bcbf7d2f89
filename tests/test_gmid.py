# gm/ID table and lookup tests

import math
import shutil
from pathlib import Path

import pytest

from bectil import gmid

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "gmid_small.txt"
BUILT = Path(__file__).parents[1] / "build" / "gmid"


@pytest.fixture(scope="module")
def table():
    return gmid.load(SMALL)


# Exact and interpolated values

def test_table_row_comes_back_exactly(table):
    point = table.point(1e-6, 0.6, gmid=2.0e-5 / 1.0e-6)
    assert point.vgs == 0.4
    assert point.vdsat == 0.12
    assert point.vth == 0.34
    assert point.gain == 2.0e-5 / 1.0e-8
    assert point.density == pytest.approx(1.0e-6 / 1e-6, rel=1e-12)


def test_interpolation_in_gmid_and_log_length(table):
    length = math.sqrt(1e-6 * 1e-5)
    point = table.point(length, 0.6, gmid=22.5)

    # Hand computation, L = 1 um rows at gm/ID 25 and 20, L = 10 um rows at 27 and 21
    vgs_short = 0.3 + 0.1 * (25 - 22.5) / (25 - 20)
    vgs_long = 0.3 + 0.1 * (27 - 22.5) / (27 - 21)
    assert point.vgs == pytest.approx((vgs_short + vgs_long) / 2, rel=1e-9)
    assert point.vgs == pytest.approx(0.3625, rel=1e-9)

    # Density is interpolated in its logarithm, so the blends are geometric means
    density_short = math.sqrt(1.0e-7 * 1.0e-6) / 1e-6
    density_long = 2.0e-8 * 10 ** ((27 - 22.5) / (27 - 21)) / 1e-6
    assert point.density == pytest.approx(math.sqrt(density_short * density_long), rel=1e-9)


def test_interpolation_in_vds(table):
    assert table.vdsat(12.0, 1e-6, vds=0.45) == pytest.approx((0.16 + 0.17) / 2, rel=1e-9)


def test_density_lookup_inverts_gmid_lookup(table):
    point = table.point(1e-6, 0.45, gmid=18.0)
    again = table.point(1e-6, 0.45, density=point.density)
    assert again.gmid == pytest.approx(18.0, rel=1e-9)


def test_width_and_fingers(table):
    assert table.width(2.0e-5 / 1.0e-6, 5e-6, 1e-6) == (pytest.approx(5e-6, rel=1e-12), 1)
    assert table.width(2.0e-5 / 1.0e-6, 15e-6, 1e-6) == (pytest.approx(15e-6, rel=1e-12), 2)


def test_noise_scales_with_current(table):
    thermal, flicker = table.noise(2.0e-5 / 1.0e-6, 3e-6, 1e-6)
    assert thermal == pytest.approx(1.6e-25 / 1.0e-6 * 3e-6, rel=1e-9)
    assert flicker == pytest.approx(1.0e-19 / 1.0e-6 * 3e-6, rel=1e-9)


# Geometry and range limits

def test_length_above_model_range(table):
    with pytest.raises(gmid.GeometryError, match="10 um"):
        table.point(12e-6, 0.6, gmid=20.0)


def test_length_below_model_range(table):
    with pytest.raises(gmid.GeometryError, match="0.13"):
        table.point(0.1e-6, 0.6, gmid=20.0)


def test_finger_width_above_model_range(table):
    with pytest.raises(gmid.GeometryError, match="W per finger = 12 um"):
        gmid.finger_count(12e-6, fingers=1)
    with pytest.raises(gmid.GeometryError, match="10 um"):
        table.bias(12e-6, 1e-6, 1e-6, fingers=1)
    assert gmid.finger_count(12e-6) == 2


def test_finger_width_below_model_range():
    with pytest.raises(gmid.GeometryError, match="0.15"):
        gmid.finger_count(0.1e-6)


@pytest.mark.parametrize("value", [30.0, 5.0])
def test_gmid_outside_table(table, value):
    with pytest.raises(gmid.RangeError, match="gm/ID"):
        table.point(1e-6, 0.6, gmid=value)


def test_length_outside_table_but_inside_models(table):
    with pytest.raises(gmid.RangeError, match="L = 5e-07"):
        table.point(0.5e-6, 0.6, gmid=20.0)


def test_vds_outside_table(table):
    with pytest.raises(gmid.RangeError, match="VDS"):
        table.point(1e-6, 1.2, gmid=20.0)


# Bad table files

def test_truncated_table():
    with pytest.raises(gmid.TableError, match=r"gmid_truncated.txt:10: expected 10 values, found 5"):
        gmid.load(CASES / "gmid_truncated.txt")


def test_garbled_table():
    with pytest.raises(gmid.TableError, match=r"gmid_garbled.txt:7: non-numeric"):
        gmid.load(CASES / "gmid_garbled.txt")


def edit(lines, number, text):
    return lines[:number - 1] + ([text] if text is not None else []) + lines[number:]


SMALL_LINES = SMALL.read_text().splitlines()
BAD_TABLES = {
    "wrong title": (edit(SMALL_LINES, 1, "# some other table"), 1, "title"),
    "missing field": (edit(SMALL_LINES, 1, SMALL_LINES[0].replace(" nvgs=3", "")), 1, "nvgs"),
    "missing column": (edit(SMALL_LINES, 2, SMALL_LINES[1].replace(" gds_s", "")), 2, "missing gds_s"),
    "nan value": (edit(SMALL_LINES, 5, SMALL_LINES[4].replace("0.16", "nan")), 5, "NaN"),
    "short block": (edit(SMALL_LINES, 6, None), 8, "has 5 rows, expected 6"),
    "long block": (edit(SMALL_LINES, 9, SMALL_LINES[7]) + [SMALL_LINES[8]], 9, "more than 6 rows"),
    "missing rows": (SMALL_LINES[:-3], 11, "expected 12 rows"),
    "negative current": (edit(SMALL_LINES, 4, SMALL_LINES[3].replace("8.0e-07", "-8.0e-07")), 4, "id_a"),
    "empty": ([], 0, "column line"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_bad_table(tmp_path, case):
    lines, number, message = BAD_TABLES[case]
    path = tmp_path / "gmid_bad.txt"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(gmid.TableError, match=f"gmid_bad.txt:{number}: .*{message}"):
        gmid.load(path)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="cannot read"):
        gmid.load(device="pmos", corner="tt", temp=27, directory=tmp_path)


# Sweep deck and command line

def test_sweep_deck_settings():
    deck = gmid.sweep_deck("pmos", "ss", 0, "/kit/cornerMOSlv.lib")
    assert deck.startswith("* gm/ID sweep")
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in deck
    assert "set num_threads=1" in deck and ".temp 0" in deck
    assert deck.count("XM") == len(gmid.LENGTHS)
    assert "dc VG 0 -1.32 -0.02" in deck
    assert deck.count("wrdata") == len(gmid.VDS_VALUES)


def test_point_command(tmp_path, capsys):
    shutil.copy(SMALL, tmp_path / gmid.table_name("pmos", "tt", 27))
    code = gmid.main(["point", "--device", "pmos", "--corner", "tt", "--temp", "27", "--l", "1",
                      "--w", "1", "--id", "1u", "--vds", "0.6", "--tables", str(tmp_path)])
    report = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(report["gm_id"]) == pytest.approx(20.0, rel=1e-3)
    assert float(report["vgs"]) == pytest.approx(0.4, rel=1e-3)


def test_point_command_refuses_long_device(tmp_path, capsys):
    shutil.copy(SMALL, tmp_path / gmid.table_name("pmos", "tt", 27))
    code = gmid.main(["point", "--device", "pmos", "--l", "12", "--w", "1", "--id", "1u",
                      "--tables", str(tmp_path)])
    assert code == 1
    assert "10 um" in capsys.readouterr().err


# Real tables, built by make tables before the tests

def test_generated_tables():
    assert BUILT.is_dir(), "build/gmid is missing, run make tables first"
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            for temp in gmid.TEMPERATURES:
                print(f"checking {device} {corner} {temp} C", flush=True)
                table = gmid.load(device=device, corner=corner, temp=temp, directory=BUILT)
                point = table.bias(2e-6, 10e-6, 50e-9)
                assert 10 < point.gmid < 40
                assert 0.05 < point.vdsat < 0.3
                assert point.gain > 20
