# Macro LEF abstract as a chip's flow reads it

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "layout" / "dac6.lef"
SITE = (0.48, 3.78)
TRACK_PITCHES = (0.48, 0.42)  # Metal2 in the kit's LEF and in the flow's tracks
CODE_PINS = [f"D{bit}" for bit in range(6)]
EXPECTED = {
    **{name: ("INPUT", None) for name in CODE_PINS},
    "IBIAS": ("INPUT", "ANALOG"),
    "IOUT": ("OUTPUT", "ANALOG"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}
GRID = 1e-3

SMALL = """VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dac6
  CLASS BLOCK ;
  FOREIGN dac6 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 7.560 ;
  PIN D0
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 3.210 0.000 3.510 0.600 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 6.570 0.000 6.870 0.600 ;
    END
  END D1
  OBS
      LAYER Metal1 ;
        RECT 0.200 1.000 9.400 7.000 ;
  END
END dac6
END LIBRARY
"""


class LefError(ValueError):
    pass


def is_multiple(value, pitch):
    return abs(value / pitch - round(value / pitch)) * pitch < GRID


def read_lef(path, macro="dac6"):
    """The macro's header, pins and obstructions from a LEF file."""
    path = Path(path)
    if not path.exists():
        raise LefError(f"{path} is missing; run make lef first")
    lines = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines or lines[-1] != "END LIBRARY":
        raise LefError(f"{path} is cut short: its last statement is not END LIBRARY")
    if f"MACRO {macro}" not in lines:
        raise LefError(f"{path} has no MACRO {macro}")
    if f"END {macro}" not in lines:
        raise LefError(f"{path} is cut short: MACRO {macro} has no END {macro}")

    found = {"statements": [line.split()[0] for line in lines], "pins": {}, "obstructions": {}}
    section, layer = None, None
    for line in lines[lines.index(f"MACRO {macro}") + 1:lines.index(f"END {macro}")]:
        words = line.rstrip(";").split()
        if words[0] == "PIN":
            section = found["pins"].setdefault(words[1], {"direction": None, "use": None, "rects": []})
        elif words[0] == "OBS":
            section = "obs"
        elif words[0] == "END" and len(words) == 1 and section == "obs":
            section = None
        elif words[0] == "END" and len(words) == 2:
            section = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rect = tuple(float(number) for number in words[1:5])
            if section == "obs":
                found["obstructions"].setdefault(layer, []).append(rect)
            elif isinstance(section, dict):
                section["rects"].append((layer, rect))
        elif isinstance(section, dict) and words[0] in ("DIRECTION", "USE"):
            section[words[0].lower()] = words[1]
        elif section is None and words[0] in ("CLASS", "ORIGIN", "SIZE", "FOREIGN"):
            found[words[0].lower()] = words[1:]
    for key in ("class", "origin", "size"):
        if key not in found:
            raise LefError(f"{path}: MACRO {macro} has no {key.upper()}")
    width, _, height = found["size"]
    found["size"] = (float(width), float(height))
    found["origin"] = tuple(float(number) for number in found["origin"])
    return found


def edges_touched(rect, size):
    x0, y0, x1, y1 = rect
    width, height = size
    return {edge for edge, hit in (("left", abs(x0) < GRID), ("bottom", abs(y0) < GRID),
                                   ("right", abs(x1 - width) < GRID), ("top", abs(y1 - height) < GRID))
            if hit}


def code_pin_centres(lef, names):
    """Edge and centre along it of each code pin's shape at the boundary."""
    centres = {}
    for name in names:
        assert name in lef["pins"], f"no pin {name}"
        for _, rect in lef["pins"][name]["rects"]:
            edges = edges_touched(rect, lef["size"])
            if edges:
                edge = sorted(edges)[0]
                x0, y0, x1, y1 = rect
                along = (y0 + y1) / 2 if edge in ("left", "right") else (x0 + x1) / 2
                centres[name] = (edge, along)
                break
        else:
            raise AssertionError(f"pin {name} touches no edge of the macro")
    return centres


def check_frame(lef):
    assert lef["origin"] == (0.0, 0.0), f"ORIGIN is {lef['origin']}, not 0 0"
    assert lef["class"] == ["BLOCK"], f"CLASS is {' '.join(lef['class'])}, not BLOCK"
    for length, site, axis in zip(lef["size"], SITE, ("width", "height")):
        assert is_multiple(length, site), f"{axis} {length} um is not a whole number of {site} um sites"


def check_code_pins(lef, names=CODE_PINS):
    centres = code_pin_centres(lef, names)
    sides = {edge for edge, _ in centres.values()}
    assert len(sides) == 1, f"code pins on more than one edge: {centres}"
    places = [along for _, along in centres.values()]
    assert places == sorted(places), f"code pins not in bit order along the {sides.pop()} edge: {centres}"
    for name, (_, along) in centres.items():
        for pitch in TRACK_PITCHES:
            assert is_multiple(along, pitch), f"{name} centre {along:.3f} um is off the {pitch} um track pitch"
    return centres


@pytest.fixture(scope="module")
def lef():
    try:
        found = read_lef(LEF)
    except LefError as error:
        pytest.fail(str(error))
    print(f"read {LEF}: size {found['size'][0]:.3f} x {found['size'][1]:.3f} um, {len(found['pins'])} pins")
    return found


def test_frame_is_on_the_site_grid(lef):
    check_frame(lef)
    columns, rows = (round(length / site) for length, site in zip(lef["size"], SITE))
    print(f"ORIGIN 0 0, {columns} x {rows} sites")


def test_code_pins_on_both_track_pitches_in_bit_order(lef):
    centres = check_code_pins(lef)
    print("code pin centres: " + ", ".join(f"{name} {along:.2f}" for name, (_, along) in centres.items()))


def test_every_pin_touches_the_boundary(lef):
    for name, pin in lef["pins"].items():
        assert pin["rects"], f"pin {name} has no shape"
        assert any(edges_touched(rect, lef["size"]) for _, rect in pin["rects"]), \
            f"pin {name} touches no edge of the macro"


def test_pin_directions_and_uses(lef):
    found = {name: (pin["direction"], pin["use"]) for name, pin in lef["pins"].items()}
    found = {name: (direction, use if use != "SIGNAL" else None) for name, (direction, use) in found.items()}
    assert found == EXPECTED


def test_no_top_metal_obstruction(lef):
    top = [layer for layer in lef["obstructions"] if layer.startswith("TopMetal")]
    assert not top, f"obstructions on {', '.join(top)} block the chip's power grid"


def test_no_obsolete_statement(lef):
    obsolete = {"NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN", "USEMINSPACING"} & set(lef["statements"])
    assert not obsolete, f"obsolete since LEF 5.6: {', '.join(sorted(obsolete))}"


# Reader and checks on small written abstracts

def write(tmp_path, text):
    path = tmp_path / "dac6.lef"
    path.write_text(text)
    return path


def test_small_abstract_passes(tmp_path):
    lef = read_lef(write(tmp_path, SMALL))
    check_frame(lef)
    centres = check_code_pins(lef, ["D0", "D1"])
    assert {name: (edge, round(along, 3)) for name, (edge, along) in centres.items()} == \
        {"D0": ("bottom", 3.36), "D1": ("bottom", 6.72)}


def test_missing_abstract_fails_clearly(tmp_path):
    with pytest.raises(LefError, match=r"dac6\.lef is missing; run make lef first"):
        read_lef(tmp_path / "dac6.lef")


@pytest.mark.parametrize("keep", [0, 8, 20, 27])
def test_cut_short_abstract_fails_clearly(tmp_path, keep):
    text = "\n".join(SMALL.splitlines()[:keep]) + "\n"
    with pytest.raises(LefError, match="cut short"):
        read_lef(write(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    ("ORIGIN 0.000 0.000", "ORIGIN 36.500 24.870", "ORIGIN is"),
    ("SIZE 9.600 BY 7.560", "SIZE 9.700 BY 7.560", "width 9.7 um is not a whole number"),
    ("SIZE 9.600 BY 7.560", "SIZE 9.600 BY 7.600", "height 7.6 um is not a whole number"),
    ("CLASS BLOCK", "CLASS CORE", "CLASS is CORE"),
])
def test_frame_faults_are_caught(tmp_path, old, new, message):
    lef = read_lef(write(tmp_path, SMALL.replace(old, new)))
    with pytest.raises(AssertionError, match=message):
        check_frame(lef)


@pytest.mark.parametrize("old, new, message", [
    ("RECT 6.570 0.000 6.870 0.600", "RECT 5.610 0.000 5.910 0.600", "off the 0.42 um track pitch"),
    ("RECT 6.570 0.000 6.870 0.600", "RECT 0.210 0.000 0.510 0.600", "not in bit order"),
    ("RECT 6.570 0.000 6.870 0.600", "RECT 9.300 3.210 9.600 3.510", "more than one edge"),
    ("RECT 6.570 0.000 6.870 0.600", "RECT 6.570 1.000 6.870 1.600", "touches no edge"),
])
def test_code_pin_faults_are_caught(tmp_path, old, new, message):
    lef = read_lef(write(tmp_path, SMALL.replace(old, new)))
    with pytest.raises(AssertionError, match=message):
        check_code_pins(lef, ["D0", "D1"])

