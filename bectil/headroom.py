"""Unit headroom from node voltages"""

import argparse
import math
import os
import sys
from pathlib import Path

from bectil import gmid

# Unit devices of each version, as in circuits/source_array*.spice and steering*.spice
# The switch is one finger of a pair, which carries one unit.
DEVICES = {
    6: {"source": (2e-6, 10e-6), "cascode": (1.5e-6, 1e-6), "switch": (1e-6, 0.5e-6)},
    8: {"source": (2e-6, 10e-6), "cascode": (0.5e-6, 1e-6), "switch": (0.5e-6, 1e-6)},
}
FIELDS = ("vdd_v", "source_vsd_v", "cascode_vsd_v", "switch_vsd_v", "unit_current_a")


class HeadroomError(ValueError):
    pass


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


def margins(values, table, version=6):
    """Return {device: (VSD, VDSsat)} in V for a unit's source, cascode and switch.

    VDSsat hardly depends on VDS, so a switch in triode below the table's
    lowest VDS is looked up at that VDS.
    """
    result = {}
    for name, (w, l) in DEVICES[version].items():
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
        table = gmid.load(device="pmos", corner=args.process, temp=args.temp, directory=args.tables)
        for name, (vsd, vdsat) in margins(values, table, args.version).items():
            print(f"vdsat_{name}_mv = {vdsat * 1e3:.1f}")
            print(f"margin_{name}_mv = {(vsd - vdsat) * 1e3:.1f}")
    except (HeadroomError, gmid.GmidError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
