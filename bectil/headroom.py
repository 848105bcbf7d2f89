"""Unit headroom from node voltages"""

import argparse
import math
import os
import re
import sys
from decimal import Decimal
from pathlib import Path

from bectil import gmid

ROOT = Path(__file__).resolve().parents[1]

# Bit 0's unit devices of each version, by netlist and instance
# The switch is one finger of bit 0's output switch, which carries one unit.
DEVICES = {
    6: {"source": ("circuits/source_array.spice", "XS0_0"),
        "cascode": ("circuits/source_array.spice", "XC0_0"),
        "switch": ("circuits/steering.spice", "XSO0")},
    8: {"source": ("circuits/source_array8.spice", "XSB0_0"),
        "cascode": ("circuits/source_array8.spice", "XCB0_0"),
        "switch": ("circuits/steering8.spice", "XSO0")},
}
DEVICE_MODEL = "sg13_lv_pmos"
LENGTH = re.compile(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)")
SCALE = {"": "1", "f": "1e-15", "p": "1e-12", "n": "1e-9", "u": "1e-6", "m": "1e-3"}
FIELDS = ("vdd_v", "source_vsd_v", "cascode_vsd_v", "switch_vsd_v", "unit_current_a")


class HeadroomError(ValueError):
    pass


def device_size(path, name):
    """W of one finger and L, in m, of one kit PMOS instance of a netlist."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HeadroomError(f"{path}: cannot read ({error})") from None

    # Find the instance, continuation lines joined
    found = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if fields and fields[0].startswith("+") and found and found[-1][0] == number - 1:
            found[-1] = (number, found[-1][1] + [field.lstrip("+") for field in fields if field != "+"])
        elif fields and fields[0].lower() == name.lower():
            found.append((number, fields))
    if not found:
        raise HeadroomError(f"{path}: no device {name}")
    if len(found) > 1:
        raise HeadroomError(f"{path}: device {name} appears {len(found)} times")
    number, fields = found[0]
    where = f"{path}:{number}"

    # Read its model, width, length and fingers
    terminals = [field for field in fields[1:] if "=" not in field]
    parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    if len(terminals) != 5 or terminals[-1].lower() != DEVICE_MODEL:
        raise HeadroomError(f"{where}: {name} is not a four-terminal {DEVICE_MODEL}")
    size = []
    for key in ("w", "l"):
        match = LENGTH.fullmatch(parameters.get(key, ""))
        if not match or not float(match.group(1)) > 0:
            raise HeadroomError(f"{where}: {name} has no readable {key} ({parameters.get(key, 'missing')})")
        size.append(float(Decimal(match.group(1)) * Decimal(SCALE[match.group(2)])))
    fingers = parameters.get("ng", "1")
    if not fingers.isdigit() or int(fingers) < 1:
        raise HeadroomError(f"{where}: {name} has ng={fingers}")
    return size[0] / int(fingers), size[1]


def unit_devices(version, root=ROOT):
    """Return {device: (W, L)} of a version's unit source, cascode and switch finger."""
    if version not in DEVICES:
        raise HeadroomError(f"no {version}-bit version")
    return {device: device_size(Path(root) / path, name) for device, (path, name) in DEVICES[version].items()}


def read_voltages(path):
    """Return the named values of a headroom file, one 'name value' a line."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise HeadroomError(f"{path}: cannot read ({error})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in FIELDS:
            raise HeadroomError(f"{path}:{number}: expected 'name value' with a name from {', '.join(FIELDS)}")
        if fields[0] in values:
            raise HeadroomError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise HeadroomError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise HeadroomError(f"{path}:{number}: {fields[1]!r} is not finite")
        values[fields[0]] = value
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise HeadroomError(f"{path}: missing {', '.join(missing)}")
    if not values["unit_current_a"] > 0:
        raise HeadroomError(f"{path}: unit current {values['unit_current_a']:g} A is not positive")
    return values


def margins(values, table, devices):
    """Return {device: (VSD, VDSsat)} in V for a unit's source, cascode and switch,
    devices giving each one's (W, L).

    VDSsat hardly depends on VDS, so a switch in triode below the table's
    lowest VDS is looked up at that VDS.
    """
    result = {}
    for name, (w, l) in devices.items():
        vsd = values[f"{name}_vsd_v"]
        vds = min(max(vsd, table.vds[0]), table.vds[-1])
        point = table.bias(w, l, values["unit_current_a"], vds)
        result[name] = (vsd, point.vdsat)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.headroom",
                                     description="Margins of a unit's devices over VDSsat.")
    parser.add_argument("file", nargs="?", help="headroom file (default: $SIGNOFF_DIR/headroom.txt)")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--version", type=int, choices=sorted(DEVICES), default=6,
                        help="DAC version whose unit devices are looked up")
    args = parser.parse_args(argv)
    path = args.file or Path(os.environ.get("SIGNOFF_DIR", ".")) / "headroom.txt"
    if args.process is None or args.temp is None:
        parser.error("give --process and --temp, or run under signoff")

    try:
        values = read_voltages(path)
        devices = unit_devices(args.version)
        table = gmid.load(device="pmos", corner=args.process, temp=args.temp, directory=args.tables)
        for name, (vsd, vdsat) in margins(values, table, devices).items():
            print(f"vdsat_{name}_mv = {vdsat * 1e3:.1f}")
            print(f"margin_{name}_mv = {(vsd - vdsat) * 1e3:.1f}")
    except (HeadroomError, gmid.GmidError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
