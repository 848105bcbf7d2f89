"""Unit headroom from node voltages"""

import argparse
import math
import os
import sys
from pathlib import Path

from bectil import gmid

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from cdl import NetlistError, kit_devices  # noqa: E402

# Bit 0's unit devices of each version, by netlist, subcircuit and instance
# The switch is one finger of bit 0's output switch, which carries one unit.
DEVICES = {
    6: {"source": ("circuits/source_array.spice", "source_array", "XS0_0"),
        "cascode": ("circuits/source_array.spice", "source_array", "XC0_0"),
        "switch": ("circuits/steering.spice", "steering", "XSO0")},
    8: {"source": ("circuits/source_array8.spice", "source_array8", "XSB0_0"),
        "cascode": ("circuits/source_array8.spice", "source_array8", "XCB0_0"),
        "switch": ("circuits/steering8.spice", "steering8", "XSO0")},
}
DEVICE_MODEL = "sg13_lv_pmos"
FIELDS = ("vdd_v", "source_vsd_v", "cascode_vsd_v", "switch_vsd_v", "unit_current_a")


class HeadroomError(ValueError):
    pass


def device_size(path, subcircuit, name):
    """W of one finger and L, in m, of one kit PMOS instance of a subcircuit."""
    try:
        devices = [device for device in kit_devices(path, subcircuit)[1] if device.name.lower() == name.lower()]
    except NetlistError as error:
        raise HeadroomError(str(error)) from None
    if not devices:
        raise HeadroomError(f"{path}: no device {name} in {subcircuit}")
    if len(devices) > 1:
        raise HeadroomError(f"{path}: device {name} appears {len(devices)} times")
    device = devices[0]
    if device.model != DEVICE_MODEL:
        raise HeadroomError(f"{device.where}: {name} is a {device.model}, not a {DEVICE_MODEL}")
    return device.w / device.ng / 1e6, device.l / 1e6


def unit_devices(version, root=ROOT):
    """Return {device: (W, L)} of a version's unit source, cascode and switch finger."""
    if version not in DEVICES:
        raise HeadroomError(f"no {version}-bit version")
    return {device: device_size(Path(root) / path, subcircuit, name)
            for device, (path, subcircuit, name) in DEVICES[version].items()}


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
