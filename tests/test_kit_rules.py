# Kit latch-up and wide-metal rules

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from bectil import kit_rules
from bectil.kit_rules import ACTIV, METALS, NWELL, PSD, LayoutError

ROOT = Path(__file__).resolve().parents[1]
GATPOLY = (5, 0)


def write_layout(tmp_path, boxes, name="core"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), corner, opposite in boxes:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def broken_rules(path):
    findings = kit_rules.measure(path)
    for finding in findings:
        print(finding.line())
    return {finding.name for finding in findings if finding.violations}


def n_plus(corner, opposite):
    return [(ACTIV, corner, opposite)]


def substrate_tie(corner, opposite):
    return [(ACTIV, corner, opposite), (PSD, corner, opposite)]


# Draw a 1 um N+ square and a 1 um tie at a given distance
@pytest.mark.parametrize("distance, broken", [(19.99, set()), (20.01, {"LU.b"})])
def test_latchup_straight(tmp_path, distance, broken):
    boxes = n_plus((0, 0), (1, 1)) + substrate_tie((distance, 0), (distance + 1, 1))
    assert broken_rules(write_layout(tmp_path, boxes)) == broken


# Place the tie diagonally, 19.990 and 20.011 um corner to corner
@pytest.mark.parametrize("offset, broken", [(14.135, set()), (14.150, {"LU.b"})])
def test_latchup_diagonal(tmp_path, offset, broken):
    boxes = n_plus((0, 0), (1, 1)) + substrate_tie((offset, offset), (offset + 1, offset + 1))
    assert broken_rules(write_layout(tmp_path, boxes)) == broken


def test_latchup_counts_the_channel(tmp_path):
    # Leave only the gate end of the diffusion beyond reach of the tie
    boxes = n_plus((-1, 0), (1, 1)) + substrate_tie((19.5, 0), (21, 1)) + [(GATPOLY, (-1.2, -0.2), (-0.2, 1.2))]
    assert broken_rules(write_layout(tmp_path, boxes)) == {"LU.b"}


def test_latchup_ignores_well_ties_and_pmos(tmp_path):
    # Check that an NWell tie is no N+ area and a PMOS diffusion is no substrate tie
    well_only = [(NWELL, (-1, -1), (3, 3))] + n_plus((0, 0), (1, 1)) + substrate_tie((1.5, 0), (2, 1))
    findings = kit_rules.measure(write_layout(tmp_path, well_only))
    assert findings[0].violations == 0 and "no N+ area" in findings[0].worst

    boxes = n_plus((0, 0), (1, 1)) + [(NWELL, (4, -1), (8, 3))] + substrate_tie((5, 0), (6, 1))
    findings = kit_rules.measure(write_layout(tmp_path, boxes))
    assert findings[0].violations == 1 and "no substrate tie" in findings[0].worst


def line_pair(layer, width, length, gap, neighbour=0.2):
    # Draw a wide line and a longer narrow neighbour above it, so the run is the wide line's length
    return [(METALS[layer], (0, 0), (length, width)),
            (METALS[layer], (-2, width + gap), (length + 2, width + gap + neighbour))]


SPACING_CASES = [
    # layer, width, run, gap, broken rules
    ("Metal1", 0.5, 2.0, 0.23, set()),
    ("Metal1", 0.5, 2.0, 0.21, {"Metal1 0.22"}),
    ("Metal1", 0.29, 2.0, 0.21, set()),
    ("Metal1", 0.31, 2.0, 0.21, {"Metal1 0.22"}),
    ("Metal1", 0.5, 0.99, 0.21, set()),
    ("Metal1", 0.5, 1.01, 0.21, {"Metal1 0.22"}),
    ("Metal2", 0.5, 2.0, 0.25, set()),
    ("Metal2", 0.5, 2.0, 0.23, {"Metal2 0.24"}),
    ("Metal2", 0.38, 2.0, 0.23, set()),
    ("Metal2", 0.4, 2.0, 0.23, {"Metal2 0.24"}),
    ("Metal4", 0.5, 2.0, 0.25, set()),
    ("Metal4", 0.5, 2.0, 0.23, {"Metal4 0.24"}),
    ("Metal5", 0.5, 1.01, 0.23, {"Metal5 0.24"}),
    ("Metal1", 10.5, 10.5, 0.61, set()),
    ("Metal1", 10.5, 10.5, 0.59, {"Metal1 0.6"}),
    ("Metal3", 10.5, 10.5, 0.61, set()),
    ("Metal3", 10.5, 10.5, 0.59, {"Metal3 0.6"}),
    ("Metal3", 9.99, 10.5, 0.59, set()),
    ("Metal3", 10.5, 9.99, 0.59, set()),
    ("TopMetal2", 6.0, 55.0, 5.01, set()),
    ("TopMetal2", 6.0, 55.0, 4.99, {"TopMetal2 5"}),
    ("TopMetal2", 4.99, 55.0, 4.99, set()),
    ("TopMetal2", 6.0, 49.99, 4.99, set()),
]


@pytest.mark.parametrize("layer, width, run, gap, broken", SPACING_CASES)
def test_wide_spacing(tmp_path, layer, width, run, gap, broken):
    path = write_layout(tmp_path, line_pair(layer, width, run, gap))
    assert broken_rules(path) == broken


def test_wide_spacing_at_a_corner_has_no_run(tmp_path):
    boxes = [(METALS["Metal1"], (0, 0), (2, 2)), (METALS["Metal1"], (2.1, 2.1), (4, 4))]
    assert broken_rules(write_layout(tmp_path, boxes)) == set()


def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="No such file"):
        kit_rules.measure(tmp_path / "absent.gds")


def test_random_bytes(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(os.urandom(4096))
    with pytest.raises(LayoutError, match="not a GDS file"):
        kit_rules.measure(path)


@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_file_cut_short(tmp_path, keep):
    path = write_layout(tmp_path, n_plus((0, 0), (1, 1)))
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep) // 2 * 2])
    with pytest.raises(LayoutError, match="cut short|broken GDS record|unreadable"):
        kit_rules.measure(path)


def test_cut_before_endlib(tmp_path):
    path = write_layout(tmp_path, n_plus((0, 0), (1, 1)))
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(LayoutError, match="cut short"):
        kit_rules.measure(path)


def test_missing_and_empty_cells(tmp_path):
    path = write_layout(tmp_path, n_plus((0, 0), (1, 1)))
    with pytest.raises(LayoutError, match="no cell named dac"):
        kit_rules.measure(path, "dac")
    with pytest.raises(LayoutError, match="is empty"):
        kit_rules.measure(write_layout(tmp_path, [], name="blank"))
    assert kit_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_clean_layout_passes(tmp_path, capsys):
    boxes = n_plus((0, 0), (1, 1)) + substrate_tie((3, 0), (4, 1)) + line_pair("Metal2", 0.5, 2.0, 0.3)
    assert kit_rules.main([str(write_layout(tmp_path, boxes)), "--cell", "core"]) == 0
    output = capsys.readouterr().out
    assert "farthest 3.000 um" in output and "verdict: PASS" in output


def test_command_line(tmp_path):
    boxes = n_plus((0, 0), (1, 1)) + substrate_tie((25, 0), (26, 1))
    path = write_layout(tmp_path, boxes)
    print("running python3 -m bectil.kit_rules", flush=True)
    result = subprocess.run([sys.executable, "-m", "bectil.kit_rules", str(path)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stderr
    assert "LU.b" in result.stdout and "farthest 25.000 um, 1 violation(s) at (0.500, 0.500)" in result.stdout
    assert result.stdout.strip().splitlines()[-1].startswith("verdict: FAIL")
