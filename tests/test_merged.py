# Macro pins and overlaps in a merged chip GDS

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow" / "testchip"))
import merged  # noqa: E402

PINS = merged.SIGNAL_PINS + merged.SUPPLY_PINS
METAL1, METAL2 = merged.METALS["Metal1"], merged.METALS["Metal2"]
PLACED = (100.0, 100.0)  # where the abstract says the macro sits


def pin_x(index):
    return 1.0 + 2.0 * index


def write_chip(folder, macro_at, routes=True, overlap=True):
    """A chip with one macro of ten Metal2 pins and one Metal1 patch, and a route to each pin."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    metal1 = layout.layer(METAL1, merged.DRAWING)
    metal2 = layout.layer(METAL2, merged.DRAWING)
    label2 = layout.layer(METAL2, merged.PIN)
    macro = layout.create_cell("dac6")
    for index, name in enumerate(PINS):
        box = kdb.DBox(pin_x(index), 0.0, pin_x(index) + 0.3, 1.0)
        macro.shapes(metal2).insert(box)
        macro.shapes(label2).insert(box)
        macro.shapes(label2).insert(kdb.DText(name, kdb.DTrans(box.center().x, box.center().y)))
    macro.shapes(metal1).insert(kdb.DBox(10.0, 10.0, 14.0, 14.0))

    # Place the macro and draw the chip's own metal in the abstract's frame
    chip = layout.create_cell("chip")
    chip.insert(kdb.DCellInstArray(macro.cell_index(), kdb.DTrans(*macro_at)))
    x0, y0 = PLACED
    if routes:
        for index in range(len(PINS)):
            chip.shapes(metal2).insert(kdb.DBox(x0 + pin_x(index), y0 - 5.0, x0 + pin_x(index) + 0.3, y0 + 0.5))
    if overlap:
        chip.shapes(metal1).insert(kdb.DBox(x0 + 12.0, y0 + 12.0, x0 + 14.0, y0 + 15.0))
    gds = folder / "chip.gds"
    layout.write(str(gds))

    # Write the abstract's placed pins as report.tcl does
    lines = [f"{name} Metal2 {x0 + pin_x(index):.4f} {y0:.4f} {x0 + pin_x(index) + 0.3:.4f} {y0 + 1.0:.4f}"
             for index, name in enumerate(PINS)]
    pins = folder / "pins.txt"
    pins.write_text("\n".join(lines) + "\n")
    return gds, pins


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_routed_pins_are_met_and_overlap_is_measured(tmp_path, capsys):
    gds, pins = write_chip(tmp_path, PLACED)
    assert merged.main([str(gds), "--pins", str(pins)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["pins_unmet"] == 0
    assert values["overlap_um2"] == pytest.approx(4.0, abs=1e-3)


def test_clean_chip_reads_zero(tmp_path, capsys):
    gds, pins = write_chip(tmp_path, PLACED, overlap=False)
    assert merged.main([str(gds), "--pins", str(pins)]) == 0
    assert figures(capsys.readouterr().out) == {"pins_unmet": 0, "overlap_um2": 0}


def test_macro_away_from_its_abstract_misses_every_pin(tmp_path, capsys):
    gds, pins = write_chip(tmp_path, (PLACED[0], PLACED[1] - 20.0), overlap=False)
    assert merged.main([str(gds), "--pins", str(pins)]) == 0
    assert figures(capsys.readouterr().out)["pins_unmet"] == len(merged.SIGNAL_PINS)


def test_unrouted_pins_are_unmet(tmp_path, capsys):
    gds, pins = write_chip(tmp_path, PLACED, routes=False, overlap=False)
    assert merged.main([str(gds), "--pins", str(pins)]) == 0
    assert figures(capsys.readouterr().out)["pins_unmet"] == len(merged.SIGNAL_PINS)


@pytest.mark.parametrize("text", ["", "D0 Metal2 1 2 3\n", "D0 Metal9 1 2 3 4\n", "D0 Metal2 a b c d\n"])
def test_garbled_pin_file_fails(tmp_path, capsys, text):
    gds, pins = write_chip(tmp_path, PLACED)
    pins.write_text(text)
    assert merged.main([str(gds), "--pins", str(pins)]) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    _, pins = write_chip(tmp_path, PLACED)
    assert merged.main([str(tmp_path / "none.gds"), "--pins", str(pins)]) == 1
    assert "error:" in capsys.readouterr().err


def test_gds_without_the_macro_fails(tmp_path, capsys):
    gds, pins = write_chip(tmp_path, PLACED)
    assert merged.main([str(gds), "--pins", str(pins), "--macro", "other"]) == 1
    assert "no cell other" in capsys.readouterr().err
