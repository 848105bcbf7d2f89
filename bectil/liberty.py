"""Liberty view of the dac6 macro"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CELL = "dac6"
ANALOG_PINS = ("IBIAS", "IOUT")
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}


class LibertyError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str


@dataclass
class Macro:
    width: float
    height: float
    pins: list


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read the {what} ({error})") from None


def read_lef(path, cell=CELL):
    """Return the size and pins of one macro of a LEF file."""
    text = read_text(path, "LEF")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise LibertyError(f"{path}: no MACRO {cell}")
    body = macro.group(1)

    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.MULTILINE)
    if not size:
        raise LibertyError(f"{path}: MACRO {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LibertyError(f"{path}: SIZE {size.group(1)} BY {size.group(2)} is not a pair of numbers") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise LibertyError(f"{path}: SIZE {width:g} BY {height:g} is not a positive area")

    pins = []
    for match in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.MULTILINE | re.DOTALL):
        name, block = match.groups()
        direction = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", block, re.MULTILINE)
        if not direction or direction.group(1) not in DIRECTIONS:
            raise LibertyError(f"{path}: pin {name} has no DIRECTION INPUT, OUTPUT or INOUT")
        use = re.search(r"^\s*USE\s+(\S+)\s*;", block, re.MULTILINE)
        pins.append(Pin(name, DIRECTIONS[direction.group(1)], use.group(1) if use else "SIGNAL"))
    if not pins:
        raise LibertyError(f"{path}: MACRO {cell} has no PIN")
    for use in ("POWER", "GROUND"):
        if not any(pin.use == use for pin in pins):
            raise LibertyError(f"{path}: MACRO {cell} has no pin with USE {use}")
    return Macro(width, height, pins)


def read_corner(path, name):
    """Return one [[corner]] of a signoff configuration or limits file."""
    text = read_text(path, "corner file")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LibertyError(f"{path}: not TOML ({error})") from None
    for corner in data.get("corner", []):
        if corner.get("name") == name:
            try:
                return Corner(name, str(corner["process"]), float(corner["vdd"]), float(corner["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise LibertyError(f"{path}: corner {name} lacks a process, vdd or temp ({error})") from None
    raise LibertyError(f"{path}: no corner named {name}")


def read_capacitances(path, corner, pins):
    """Return {pin: capacitance in fF} from the line 'pincap CORNER: name=value, ...' of a signoff sim run."""
    text = read_text(path, "capacitance file")
    prefix = f"pincap {corner}:"
    lines = [line[len(prefix):] for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise LibertyError(f"{path}: expected one line starting '{prefix}', found {len(lines)}")

    figures = {}
    for item in lines[0].split(","):
        fields = item.strip().split("=")
        if len(fields) != 2 or not fields[0]:
            raise LibertyError(f"{path}: {item.strip()!r} is not 'name=value'")
        try:
            value = float(fields[1])
        except ValueError:
            raise LibertyError(f"{path}: {fields[0]} = {fields[1]!r} is not a number") from None
        figures[fields[0]] = value

    result = {}
    for pin in pins:
        figure = f"cin_{pin.lower()}_ff"
        if figure not in figures:
            raise LibertyError(f"{path}: no {figure} for pin {pin} at {corner}")
        value = figures[figure]
        if not (math.isfinite(value) and value > 0):
            raise LibertyError(f"{path}: {figure} = {value:g} is not a positive capacitance")
        result[pin] = value
    return result


def code_pins(macro):
    return [pin.name for pin in macro.pins
            if pin.direction == "input" and pin.use == "SIGNAL" and pin.name not in ANALOG_PINS]


def write(macro, corner, capacitances, source):
    """Return the Liberty text of the macro at one corner, capacitances in fF."""
    lines = [
        f"/* {CELL} at {corner.name}: {corner.vdd:g} V, {corner.temp:g} C, {corner.process} process.",
        f"   Written by bectil/liberty.py from {source}. No timing arcs. */",
        f"library ({CELL}_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    power = [pin for pin in macro.pins if pin.use in ("POWER", "GROUND")]
    for pin in power:
        lines.append(f"  voltage_map ({pin.name}, {corner.vdd if pin.use == 'POWER' else 0:g});")

    lines += [
        f"  cell ({CELL}) {{",
        f"    area : {macro.width * macro.height:.4f};",
        "    dont_touch : true;",
        "    dont_use : true;",
    ]
    for pin in power:
        kind = "primary_power" if pin.use == "POWER" else "primary_ground"
        lines += [
            f"    pg_pin ({pin.name}) {{",
            f"      pg_type : {kind};",
            f"      voltage_name : {pin.name};",
            "    }",
        ]

    supply = next(pin.name for pin in power if pin.use == "POWER")
    ground = next(pin.name for pin in power if pin.use == "GROUND")
    for pin in macro.pins:
        if pin in power:
            continue
        lines += [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
        if pin.name in ANALOG_PINS or pin.use == "ANALOG":
            lines.append("      is_analog : true;")
        else:
            lines.append(f"      capacitance : {capacitances[pin.name] / 1000:.6f};")
        lines += [
            f"      related_power_pin : {supply};",
            f"      related_ground_pin : {ground};",
            "    }",
        ]
    lines += ["  }", "}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.liberty",
                                     description="Write the dac6 macro's Liberty at one corner.")
    parser.add_argument("--lef", required=True, help="the macro's LEF")
    parser.add_argument("--corner", required=True, help="corner name, as in the corner file")
    parser.add_argument("--corners", default="signoff/bectil.limits.toml", help="file that holds the corners")
    parser.add_argument("--capacitance", required=True, help="output of signoff sim ... pincap at that corner")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        macro = read_lef(args.lef)
        corner = read_corner(args.corners, args.corner)
        capacitances = read_capacitances(args.capacitance, corner.name, code_pins(macro))
        text = write(macro, corner, capacitances, args.capacitance)
    except LibertyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    pins = ", ".join(f"{pin} {value:.3g} fF" for pin, value in capacitances.items())
    print(f"wrote {out}: {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, {pins}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
