# Unit headroom from node voltages

from pathlib import Path
from types import SimpleNamespace

import pytest

from bectil import headroom

ROOT = Path(__file__).resolve().parents[1]

GOOD = """vdd_v 1.08
source_vsd_v 0.1843
cascode_vsd_v 0.2931
switch_vsd_v 0.0026
unit_current_a 5.016E-08
"""


class StubTable:
    """VDSsat grows with L, so a swapped device shows; VDS is recorded."""

    vds = (0.05, 0.1, 0.2, 1.2)

    def __init__(self):
        self.calls = []

    def bias(self, w, l, current, vds):
        self.calls.append((w, l, current, vds))
        return SimpleNamespace(vdsat=0.09 + 0.002 * l * 1e6)


def write(tmp_path, text, name="headroom.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_margins_are_vsd_less_vdsat(tmp_path):
    values = headroom.read_voltages(write(tmp_path, GOOD))
    table = StubTable()
    result = headroom.margins(values, table, headroom.unit_devices(6))
    assert result["source"] == pytest.approx((0.1843, 0.11))
    assert result["cascode"] == pytest.approx((0.2931, 0.092))
    assert result["switch"] == pytest.approx((0.0026, 0.091))
    assert result["source"][0] - result["source"][1] == pytest.approx(0.0743)


def test_eight_bit_unit_is_read_from_its_netlists(tmp_path):
    print("reading the 8-bit unit from circuits/source_array8.spice and steering8.spice", flush=True)
    devices = headroom.unit_devices(8)
    assert devices == {"source": (1.5e-6, 7.5e-6), "cascode": (0.5e-6, 1e-6), "switch": (0.5e-6, 1e-6)}
    table = StubTable()
    result = headroom.margins(headroom.read_voltages(write(tmp_path, GOOD)), table, devices)
    assert [(w, l) for w, l, _, _ in table.calls] == [(1.5e-6, 7.5e-6), (0.5e-6, 1e-6), (0.5e-6, 1e-6)]
    assert set(result) == {"source", "cascode", "switch"}


def test_six_bit_unit_is_read_from_its_netlists():
    assert headroom.unit_devices(6) == {"source": (2e-6, 10e-6), "cascode": (1.5e-6, 1e-6),
                                        "switch": (1e-6, 0.5e-6)}


def test_switch_width_is_one_finger(tmp_path):
    text = ".subckt steering IOUT DB0 A0 VDD\nXSO0 IOUT DB0 A0 VDD sg13_lv_pmos w=2u\n+ l=500n ng=4\n.ends\n"
    path = write(tmp_path, text, "steering.spice")
    assert headroom.device_size(path, "steering", "XSO0") == (0.5e-6, 0.5e-6)


def array(devices):
    return ".subckt array m VPB VDD\n" + devices + ".ends\n"


@pytest.mark.parametrize("text, message", [
    (array("XSB0_1 m VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u\n"), "no device XSB0_0"),
    (array("XSB0_0 m VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u\n" * 2), "appears 2 times"),
    (array("XSB0_0 m VPB VDD VDD sg13_lv_pmos w=1.5x l=7.5u\n"), "cannot read the length 1.5x"),
    (array("XSB0_0 m VPB VDD VDD sg13_lv_pmos w=1.5u\n"), "needs w and l"),
    (array("XSB0_0 m VPB VDD VDD sg13_lv_pmos w=0u l=7.5u\n"), "not on the 5 nm grid"),
    (array("XSB0_0 m VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u ng=0\n"), "ng=0"),
    (array("XSB0_0 m VPB VDD sg13_lv_pmos w=1.5u l=7.5u\n"), "not a four-terminal"),
    (array("XSB0_0 m VPB VDD VDD sg13_lv_nmos w=1.5u l=7.5u\n"), "is a sg13_lv_nmos, not a sg13_lv_pmos"),
    ("XSB0_0 m VPB VDD VDD sg13_lv_pmos w=1.5u l=7.5u\n", "no subcircuit array"),
])
def test_missing_or_garbled_devices_fail(tmp_path, text, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.device_size(write(tmp_path, text, "array.spice"), "array", "XSB0_0")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="cannot read"):
        headroom.unit_devices(8, root=tmp_path)


def test_switch_in_triode_is_looked_up_at_the_lowest_vds(tmp_path):
    table = StubTable()
    headroom.margins(headroom.read_voltages(write(tmp_path, GOOD)), table, headroom.unit_devices(6))
    switch = [call for call in table.calls if call[1] == 0.5e-6]
    assert switch == [(1e-6, 0.5e-6, pytest.approx(5.016e-8), 0.05)]


@pytest.mark.parametrize("version", ["6", "8"])
def test_cli_prints_margins_on_built_tables(tmp_path, capsys, version):
    tables = ROOT / "build" / "gmid"
    if not (tables / "pmos_ss_0C.txt").exists():
        pytest.fail("build/gmid has no tables, run make tables first")
    path = write(tmp_path, GOOD)
    assert headroom.main([str(path), "--process", "ss", "--temp", "0", "--tables", str(tables),
                          "--version", version]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {f"{kind}_{name}_mv" for kind in ("vdsat", "margin")
                            for name in ("source", "cascode", "switch")}
    # margin plus VDSsat gives back the source's VSD
    total = float(printed["margin_source_mv"]) + float(printed["vdsat_source_mv"])
    assert total == pytest.approx(184.3, abs=0.1)


@pytest.mark.parametrize("text, message", [
    ("", "missing"),
    (GOOD.replace("cascode_vsd_v 0.2931\n", ""), "missing cascode_vsd_v"),
    (GOOD.replace("0.2931", "0.29x1"), "not a number"),
    (GOOD.replace("0.2931", "nan"), "not finite"),
    (GOOD + "vdd_v 1.2\n", "given twice"),
    (GOOD.replace("vdd_v 1.08", "vdd 1.08"), "expected 'name value'"),
    (GOOD.replace("5.016E-08", "-5.016E-08"), "not positive"),
])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(headroom.HeadroomError, match=message):
        headroom.read_voltages(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="cannot read"):
        headroom.read_voltages(tmp_path / "absent.txt")
    assert headroom.main([str(tmp_path / "absent.txt"), "--process", "tt", "--temp", "27"]) == 1


def test_binary_file_fails(tmp_path):
    path = tmp_path / "headroom.txt"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(headroom.HeadroomError):
        headroom.read_voltages(path)
