"""8-bit serial load bench tests"""

import pytest

from bectil import load8


def columns_for(currents):
    """Raw-file columns holding each code's current flat over its whole slot."""
    times, values = [0.0], [currents[load8.CODES[0]]]
    for slot, code in enumerate(load8.CODES):
        start = load8.frame_start(slot) * 1e-9
        end = load8.frame_start(slot + 1) * 1e-9
        times += [start + 1e-9, end - 1e-9]
        values += [currents[code], currents[code]]
    columns = {"time": times, "i(vsense)": values}
    return columns


def test_error_against_the_end_point_line():
    # 12.5 nA a code on a 0.1 nA offset, with code 128 high by 0.3 LSB
    currents = {code: 0.1e-9 + code * 12.5e-9 for code in load8.CODES}
    currents[128] += 0.3 * 12.5e-9
    results, measured = load8.figures(columns_for(currents))
    assert results["code_error_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert results["ifs_ua"] == pytest.approx((0.1e-9 + 255 * 12.5e-9) * 1e6, rel=1e-12)
    assert results["lsb_na"] == pytest.approx(12.5, rel=1e-12)
    assert measured[128] == pytest.approx(currents[128], rel=1e-12)


@pytest.mark.parametrize("low, high", [(15, 127), (127, 15)])
def test_worst_error_in_either_order(low, high):
    currents = {code: code * 12.5e-9 for code in load8.CODES}
    currents[low] -= 0.2 * 12.5e-9
    currents[high] += 0.45 * 12.5e-9
    results, _ = load8.figures(columns_for(currents))
    assert results["code_error_lsb"] == pytest.approx(0.45, abs=1e-9)


def test_falling_line_is_refused():
    currents = {code: (255 - code) * 12.5e-9 for code in load8.CODES}
    with pytest.raises(load8.BenchError, match="no rising line"):
        load8.figures(columns_for(currents))


def test_frames_shift_msb_first():
    text = load8.stimulus()
    assert "Vsdi sdi_source 0 pwl(" in text
    # code 0 in the first slot, then code 1: its only high bit is the eighth
    first_high = load8.frame_start(1) + 7 * load8.CLOCK_PERIOD
    assert f"{first_high + load8.EDGE}n {{vdd}}" in text.replace("\n+ ", " ")


def test_drive_line_check_catches_a_wrong_bit():
    columns = columns_for({code: code * 12.5e-9 for code in load8.CODES})
    for bit in range(8):
        columns[f"v(xdut.d{bit})"] = [0.0] * len(columns["time"])
    for segment in range(load8.SEGMENTS):
        columns[f"v(xdut.xdac.t{segment})"] = [0.0] * len(columns["time"])
    with pytest.raises(load8.BenchError, match="expected high"):
        load8.check_logic(columns, 1.2)


def test_drive_line_check_passes_the_loaded_codes():
    columns = columns_for({code: code * 12.5e-9 for code in load8.CODES})
    times = columns["time"]
    slots = [max(0, min(len(load8.CODES) - 1, int((time * 1e9 - load8.FIRST_FRAME) // load8.SLOT)))
             for time in times]
    for bit in range(8):
        columns[f"v(xdut.d{bit})"] = [1.2 * ((load8.CODES[slot] >> bit) & 1) for slot in slots]
    for segment in range(load8.SEGMENTS):
        columns[f"v(xdut.xdac.t{segment})"] = [1.2 * ((load8.CODES[slot] >> 4) > segment) for slot in slots]
    load8.check_logic(columns, 1.2)


def test_codes_cross_the_segment_edge_and_the_major_transition():
    assert (15, 16) == load8.CODES[load8.CODES.index(15):load8.CODES.index(15) + 2]
    assert (127, 128) == load8.CODES[load8.CODES.index(127):load8.CODES.index(127) + 2]
    assert {0, 255} <= set(load8.CODES)


def test_decoder_taken_from_its_gate_netlist_when_not_listed(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core8 VDD VSS\n.ends core8\n")
    top = tmp_path / load8.TOP.name
    top.write_text("* top\n")
    gates = tmp_path / "decoder8.spice"
    gates.write_text(".subckt decoder8 D4\n.ends decoder8\n")
    monkeypatch.setattr(load8, "DECODER", gates)
    load8.add_decoder(tmp_path, netlist)
    assert top.read_text().splitlines()[0] == f".include {gates}"

    # listed: left alone
    top.write_text("* top\n")
    netlist.write_text(".subckt decoder8 D4\n.ends decoder8\n")
    load8.add_decoder(tmp_path, netlist)
    assert top.read_text() == "* top\n"

    # not listed and not built
    netlist.write_text(".subckt core8 VDD VSS\n.ends core8\n")
    monkeypatch.setattr(load8, "DECODER", tmp_path / "missing.spice")
    with pytest.raises(load8.BenchError, match="make decoder8"):
        load8.add_decoder(tmp_path, netlist)
