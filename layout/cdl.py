"""Flat CDL of a hand-written subcircuit, for the kit's KLayout LVS"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_DIODES = {"dantenna", "dpantenna"}
SCALE = {"u": 1e-6, "n": 1e-9}
SCALE_TO_UM = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}


class NetlistError(ValueError):
    pass


def read_subcircuits(path, found=None):
    """Return {name: (ports, lines)} from a SPICE file and the files it includes."""
    found = {} if found is None else found
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read ({error})") from None

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    current = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".include":
            read_subcircuits(path.parent / fields[1].strip("'\""), found)
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside {current}")
            current = fields[1]
            found[current] = (fields[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None:
            if not fields[0][0] in "xX":
                raise NetlistError(f"{path}:{number}: only X instances are expected, found {fields[0]}")
            found[current][1].append((f"{path}:{number}", fields))
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return found


def flatten(subcircuits, name, nets, prefix, out):
    """Append M lines of subcircuit name, with its ports bound to nets."""
    ports, lines = subcircuits[name]
    binding = dict(zip(ports, nets))
    for where, fields in lines:
        terminals = [field for field in fields[1:] if "=" not in field]
        parameters = [field for field in fields[1:] if "=" in field]
        model, connections = terminals[-1], terminals[:-1]
        local = [binding.get(net, f"{prefix}{net}") for net in connections]
        if model in KIT_DEVICES:
            if len(local) != 4:
                raise NetlistError(f"{where}: {model} needs 4 terminals, found {len(local)}")
            # Leave out a dummy with every terminal on one net, because the
            # kit's extractor drops such a device from the layout.
            if len(set(local)) == 1:
                continue
            out.append(" ".join([f"M{prefix}{fields[0][1:]}", *local, model, *parameters]))
        elif model in KIT_DIODES:
            if len(local) != 2:
                raise NetlistError(f"{where}: {model} needs 2 terminals, found {len(local)}")
            # The kit's LVS compares a diode's area and perimeter.
            size = dict(parameter.split("=", 1) for parameter in parameters)
            try:
                w, l = (float(size[key][:-1]) * SCALE[size[key][-1]] for key in ("w", "l"))
            except (KeyError, ValueError):
                raise NetlistError(f"{where}: {model} needs w and l in u or n") from None
            out.append(" ".join([f"D{prefix}{fields[0][1:]}", *local, model, *parameters,
                                 f"a={w * l * 1e12:.6g}p", f"p={2 * (w + l) * 1e6:.6g}u"]))
        elif model in subcircuits:
            if len(local) != len(subcircuits[model][0]):
                raise NetlistError(f"{where}: {model} has {len(subcircuits[model][0])} ports, found {len(local)}")
            flatten(subcircuits, model, local, f"{prefix}{fields[0]}_", out)
        else:
            raise NetlistError(f"{where}: unknown subcircuit or device {model}")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    ng: int
    where: str


def length_um(text, where):
    """A SPICE length (2u, 130n, 1e-6) in um, on the 5 nm grid."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text.lower())
    if not match or match.group(2) == "meg":
        raise NetlistError(f"{where}: cannot read the length {text}")
    value = float(match.group(1)) * SCALE_TO_UM[match.group(2)]
    steps = round(value / 0.005)
    if steps <= 0 or abs(steps * 0.005 - value) > 1e-6:
        raise NetlistError(f"{where}: {text} is not on the 5 nm grid")
    return round(steps * 0.005, 3)


def kit_devices(path, name):
    """The kit MOS devices of one subcircuit, with w and l in um."""
    subcircuits = read_subcircuits(path)
    if name not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {name}")
    devices = []
    for where, fields in subcircuits[name][1]:
        terminals = [field for field in fields[1:] if "=" not in field]
        parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        model = terminals[-1]
        if model not in KIT_DEVICES or len(terminals) != 5:
            raise NetlistError(f"{where}: {fields[0]} is not a four-terminal kit MOS")
        if "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"{where}: {fields[0]} needs w and l")
        ng = parameters.get("ng", "1")
        if not ng.isdigit() or int(ng) < 1:
            raise NetlistError(f"{where}: {fields[0]} has ng={ng}")
        devices.append(Device(fields[0], *terminals[:4], model, length_um(parameters["w"], where),
                              length_um(parameters["l"], where), int(ng), where))
    return subcircuits[name][0], devices


def cdl(path, top):
    subcircuits = read_subcircuits(path)
    if top not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {top}")
    ports = subcircuits[top][0]
    devices = []
    flatten(subcircuits, top, ports, "", devices)
    return "\n".join([f"* flat CDL of {top}, written by layout/cdl.py from {path}",
                      f".SUBCKT {top} {' '.join(ports)}", *devices, ".ENDS", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/cdl.py", description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = cdl(args.netlist, args.top)
    except NetlistError as error:
        print(f"cdl: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}, {text.count(chr(10)) - 3} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
