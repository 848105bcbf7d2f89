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


@pytest.mark.parametrize("low, high", [(31, 127), (127, 31)])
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
    for bit in range(load8.BINARY_BITS):
        columns[f"v(xdut.d{bit})"] = [0.0] * len(columns["time"])
    for segment in range(load8.SEGMENTS):
        columns[f"v(xdut.t{segment})"] = [0.0] * len(columns["time"])
    with pytest.raises(load8.BenchError, match="expected high"):
        load8.check_logic(columns, 1.2)


def write_raw(path, names, rows):
    lines = ["Title: test", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnone" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_raw_file_read_and_refused(tmp_path):
    write_raw(tmp_path / "good.raw", ["time", "i(vsense)"], [[0.0, 1e-9], [1e-6, 2e-9]])
    columns = load8.read_raw(tmp_path / "good.raw")
    assert columns["i(vsense)"] == [1e-9, 2e-9]
    assert load8.value_at(columns, "i(vsense)", 0.5e-6) == pytest.approx(1.5e-9, rel=1e-12)
    with pytest.raises(load8.BenchError, match="not sampled"):
        load8.value_at(columns, "i(vsense)", 2e-6)

    # cut short and garbled
    text = (tmp_path / "good.raw").read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(load8.BenchError, match="whole number"):
        load8.read_raw(tmp_path / "cut.raw")
    (tmp_path / "header.raw").write_text("Title: test\nValues:\n")
    with pytest.raises(load8.BenchError, match="header"):
        load8.read_raw(tmp_path / "header.raw")
    (tmp_path / "garbled.raw").write_text((tmp_path / "good.raw").read_text().replace("2e-09", "2e-0x"))
    with pytest.raises(load8.BenchError, match="not a number"):
        load8.read_raw(tmp_path / "garbled.raw")
    with pytest.raises(load8.BenchError, match="was not written"):
        load8.read_raw(tmp_path / "missing.raw")
