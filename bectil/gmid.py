# gm/ID tables and lookup

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DEVICES = ("nmos", "pmos")
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 70)
LENGTHS = (0.13e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 5e-6, 10e-6)
VDS_VALUES = (0.05, 0.1, 0.2, 0.3, 0.6, 1.2)
VGS_STEP = 0.02
VGS_MAX = 1.32
FINGER_WIDTH = 2e-6
WORKERS = 4

# Model validity of sg13_lv MOS, width is per finger
L_MIN, L_MAX = 0.13e-6, 10e-6
W_MIN, W_MAX = 0.15e-6, 10e-6

COLUMNS = ("l_m", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s",
           "vdsat_v", "vth_v", "sid_a2hz", "sfl_a2hz")
OP_PARAMETERS = ("ids", "gm", "gds", "vdss", "vth", "sid", "sfl")
TITLE = "# bectil gm/ID table"
SLACK = 1e-9


class GmidError(ValueError):
    pass


class TableError(GmidError):
    pass


class GeometryError(GmidError):
    pass


class RangeError(GmidError):
    pass


def table_name(device, corner, temp):
    return f"{device}_{corner}_{int(temp)}C.txt"


def parse_si(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip()
    if text and text[-1] in suffixes:
        return float(text[:-1]) * suffixes[text[-1]]
    return float(text)


# Geometry checks

def check_length(l):
    if not L_MIN * (1 - SLACK) <= l <= L_MAX * (1 + SLACK):
        raise GeometryError(f"L = {l * 1e6:g} um is outside the model range "
                            f"{L_MIN * 1e6:g} to {L_MAX * 1e6:g} um")


def finger_count(w, fingers=None):
    """Return the finger count for total width w, checking the width per finger."""
    if fingers is None:
        fingers = max(1, math.ceil(w / W_MAX * (1 - SLACK)))
    if fingers < 1 or int(fingers) != fingers:
        raise GeometryError(f"finger count {fingers} must be a positive integer")
    per_finger = w / fingers
    if not W_MIN * (1 - SLACK) <= per_finger <= W_MAX * (1 + SLACK):
        raise GeometryError(f"W per finger = {per_finger * 1e6:g} um is outside the model "
                            f"range {W_MIN * 1e6:g} to {W_MAX * 1e6:g} um, change the finger count")
    return int(fingers)


@dataclass
class Point:
    """Operating point per unit of drain current, valid for any W at this gm/ID and L."""
    gmid: float         # S/A
    density: float      # ID/W in A/m
    vgs: float          # V, magnitude
    vdsat: float        # V, magnitude
    vth: float          # V, magnitude
    gain: float         # gm/gds
    sid_per_amp: float  # thermal noise sid/ID in A^2/Hz per A
    sfl_per_amp: float  # flicker noise sfl/ID at 1 Hz in A^2/Hz per A


# Quantities interpolated in their logarithm, the rest are linear
LOG_FIELDS = ("density", "sid_per_amp", "sfl_per_amp")


class Table:
    """One device at one corner and temperature, gridded as (L, VDS, VGS).

    Lookups interpolate linearly in gm/ID (or in log ID/W), linearly in VDS and
    linearly in log L. Current density and noise are interpolated in their
    logarithm. Only the part of each curve from the gm/ID peak upward in VGS
    is used, because gm/ID is single-valued there. Densities are those of the
    table's finger width, narrow-width effects at other widths are ignored.
    """

    def __init__(self, path, device, corner, temp, finger_width, lengths, vds, data):
        self.path, self.device, self.corner, self.temp = path, device, corner, temp
        self.finger_width = finger_width
        self.lengths, self.vds = lengths, vds
        current = data["id_a"]
        self.fields = {
            "gmid": data["gm_s"] / current,
            "density": np.log(current / finger_width),
            "vgs": data["vgs_v"],
            "vdsat": data["vdsat_v"],
            "vth": data["vth_v"],
            "gain": data["gm_s"] / data["gds_s"],
            "sid_per_amp": np.log(data["sid_a2hz"] / current),
            "sfl_per_amp": np.log(data["sfl_a2hz"] / current),
        }

        # Start each curve after its last gm/ID rise. A plain argmax is not enough, because
        # leakage can spike gm/ID at VGS near 0 (pmos ss 0 C, long L, high VDS).
        rising = np.diff(self.fields["gmid"], axis=2) >= 0
        last_rise = rising.shape[2] - 1 - np.argmax(rising[..., ::-1], axis=2)
        self.branch_start = np.where(rising.any(axis=2), last_rise + 1, 0)

    def __repr__(self):
        return f"Table({self.device} {self.corner} {self.temp:g} C, {self.path})"

    @property
    def label(self):
        return f"{self.device} {self.corner} {self.temp:g} C"

    # Interpolation

    def _bracket(self, grid, value, scale, name, unit):
        axis = scale(np.asarray(grid))
        x = float(scale(value))
        if not axis[0] - SLACK <= x <= axis[-1] + SLACK:
            raise RangeError(f"{name} = {value:g} {unit} is outside the {self.label} table "
                             f"range {grid[0]:g} to {grid[-1]:g} {unit} ({self.path})")
        x = min(max(x, axis[0]), axis[-1])
        upper = int(min(max(np.searchsorted(axis, x), 1), len(axis) - 1))
        weight = float((x - axis[upper - 1]) / (axis[upper] - axis[upper - 1]))
        return [(index, share) for index, share in ((upper - 1, 1 - weight), (upper, weight)) if share > 0]

    def _curve(self, il, iv, key, value):
        start = self.branch_start[il, iv]
        keys = self.fields[key][il, iv, start:]
        if key == "gmid":
            keys = keys[::-1]
        low, high = keys[0], keys[-1]
        if not low <= value <= high:
            shown = (lambda v: math.exp(v) * 1e-6) if key == "density" else (lambda v: v)
            name = "ID/W" if key == "density" else "gm/ID"
            unit = "A/um" if key == "density" else "S/A"
            raise RangeError(f"{name} = {shown(value):g} {unit} is outside the {self.label} table "
                             f"range {shown(low):g} to {shown(high):g} {unit} at "
                             f"L = {self.lengths[il] * 1e6:g} um, VDS = {self.vds[iv]:g} V ({self.path})")
        result = {}
        for name, values in self.fields.items():
            values = values[il, iv, start:]
            if key == "gmid":
                values = values[::-1]
            result[name] = float(np.interp(value, keys, values))
        return result

    def point(self, l, vds=0.6, gmid=None, density=None):
        """Return the Point at length l (m) and VDS, given either gm/ID (S/A) or ID/W (A/m)."""
        check_length(l)
        if (gmid is None) == (density is None):
            raise TypeError("give exactly one of gmid and density")
        key, value = ("gmid", gmid) if gmid is not None else ("density", math.log(density))
        blend = dict.fromkeys(self.fields, 0.0)
        for il, length_weight in self._bracket(self.lengths, l, np.log, "L", "m"):
            for iv, vds_weight in self._bracket(self.vds, vds, np.asarray, "VDS", "V"):
                curve = self._curve(il, iv, key, value)
                for name in blend:
                    blend[name] += length_weight * vds_weight * curve[name]
        for name in LOG_FIELDS:
            blend[name] = math.exp(blend[name])
        return Point(**blend)

    # Designer helpers

    def density(self, gmid, l, vds=0.6):
        return self.point(l, vds, gmid=gmid).density

    def width(self, gmid, current, l, vds=0.6, fingers=None):
        """Return (total W in m, finger count) that carries the current at this gm/ID."""
        w = current / self.density(gmid, l, vds)
        return w, finger_count(w, fingers)

    def vdsat(self, gmid, l, vds=0.6):
        return self.point(l, vds, gmid=gmid).vdsat

    def gain(self, gmid, l, vds=0.6):
        return self.point(l, vds, gmid=gmid).gain

    def vgs(self, gmid, l, vds=0.6):
        return self.point(l, vds, gmid=gmid).vgs

    def noise(self, gmid, current, l, vds=0.6):
        """Return (thermal, flicker at 1 Hz) drain noise in A^2/Hz, flicker falls as 1/f."""
        point = self.point(l, vds, gmid=gmid)
        return point.sid_per_amp * current, point.sfl_per_amp * current

    def bias(self, w, l, current, vds=0.6, fingers=None):
        """Return the Point of a device of total width w and length l carrying the current."""
        check_length(l)
        finger_count(w, fingers)
        return self.point(l, vds, density=current / w)


# Table files

def _error(path, line, message):
    return TableError(f"{path}:{line}: {message}")


def _read_header(path, line):
    if not line.startswith(TITLE):
        raise _error(path, 1, f"expected a title line starting with '{TITLE}'")
    fields = {}
    for item in line[len(TITLE):].split():
        name, _, value = item.partition("=")
        fields[name] = value
    try:
        header = {
            "device": fields["device"], "corner": fields["corner"], "temp": float(fields["temp"]),
            "w": float(fields["w"]), "nl": int(fields["nl"]), "nvds": int(fields["nvds"]),
            "nvgs": int(fields["nvgs"]),
        }
    except (KeyError, ValueError) as error:
        raise _error(path, 1, f"bad or missing title field {error}") from None
    if header["device"] not in DEVICES or header["corner"] not in CORNERS:
        raise _error(path, 1, f"unknown device or corner '{header['device']} {header['corner']}'")
    if min(header["nl"], header["nvds"], header["nvgs"]) < 2 or not header["w"] > 0:
        raise _error(path, 1, "grid needs at least 2 values of L, VDS and VGS and a positive w")
    return header


def load(path=None, device=None, corner=None, temp=None, directory="build/gmid"):
    """Load a table by path, or by device, corner and temperature from a directory."""
    if path is None:
        path = Path(directory) / table_name(device, corner, temp)
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read table ({error.strerror})") from None
    if len(lines) < 2:
        raise _error(path, len(lines), "file ends before the column line")
    header = _read_header(path, lines[0])
    if lines[1].split() != ["#", *COLUMNS]:
        missing = [name for name in COLUMNS if name not in lines[1].split()]
        raise _error(path, 2, f"expected columns '{' '.join(COLUMNS)}'"
              + (f", missing {', '.join(missing)}" if missing else ""))

    # Parse rows
    block = header["nvds"] * header["nvgs"]
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise _error(path, number, f"expected {len(COLUMNS)} values, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise _error(path, number, f"non-numeric value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise _error(path, number, "value is NaN or infinite")
        if rows and row[0] != rows[-1][0] and len(rows) % block:
            raise _error(path, number, f"L = {rows[-1][0]:g} m has {len(rows) % block} rows, expected {block}")
        if rows and row[0] == rows[-1][0] and not len(rows) % block:
            raise _error(path, number, f"L = {row[0]:g} m has more than {block} rows")
        rows.append(row)
    if len(rows) != header["nl"] * block:
        raise _error(path, len(lines), f"expected {header['nl'] * block} rows "
              f"({header['nl']} L x {block}), found {len(rows)}")

    # Check the grid
    data = np.array(rows).reshape(header["nl"], header["nvds"], header["nvgs"], len(COLUMNS))
    grid = data[0, :, :, 1:3]
    for il in range(header["nl"]):
        line = 3 + il * block
        if np.any(data[il, :, :, 0] != data[il, 0, 0, 0]):
            raise _error(path, line, "L changes inside a block")
        if il and data[il, 0, 0, 0] <= data[il - 1, 0, 0, 0]:
            raise _error(path, line, "L values must increase")
        if np.any(data[il, :, :, 1:3] != grid):
            raise _error(path, line, "VDS and VGS grid differs from the first L")
    if np.any(np.diff(grid[:, 0, 0]) <= 0) or np.any(np.diff(grid[:, :, 1], axis=1) <= 0):
        raise _error(path, 3, "VDS and VGS values must increase")
    for column in ("l_m", "id_a", "gm_s", "gds_s", "sid_a2hz", "sfl_a2hz"):
        bad = np.flatnonzero(data[..., COLUMNS.index(column)].ravel() <= 0)
        if bad.size:
            raise _error(path, 3 + bad[0], f"{column} must be positive")

    columns = {name: data[..., index] for index, name in enumerate(COLUMNS)}
    return Table(path, header["device"], header["corner"], header["temp"], header["w"],
                 data[:, 0, 0, 0], grid[:, 0, 0], columns)


# Sweep decks

def kit_paths():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    paths = root / "models" / "cornerMOSlv.lib", root / "osdi" / "psp103.osdi"
    for path in paths:
        if not path.exists():
            raise FileNotFoundError(f"PDK file {path} not found, check PDK_ROOT")
    return paths


def sweep_deck(device, corner, temp, library, finger_width=FINGER_WIDTH):
    sign = -1 if device == "pmos" else 1
    cell = f"sg13_lv_{device}"
    lines = [
        f"* gm/ID sweep of {cell}, {corner} {temp} C",
        f".lib {library} mos_{corner}",
        ".option method=gear reltol=1e-4",
        f".temp {temp}",
        "VD d 0 0",
        "VG g 0 0",
    ]
    for index, length in enumerate(LENGTHS, start=1):
        lines.append(f"XM{index} d g 0 0 {cell} w={finger_width * 1e6:g}u l={length * 1e6:g}u ng=1")
    vectors = [f"@n.xm{index}.n{cell}[{name}]"
               for index in range(1, len(LENGTHS) + 1) for name in OP_PARAMETERS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors)]
    for index, vds in enumerate(VDS_VALUES):
        lines += [f"alter VD dc={sign * vds:g}",
                  f"dc VG 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                  f"wrdata vds{index}.txt all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path, cell):
    """Return {(device index, parameter): column} and the sweep column of one wrdata file."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    values = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    columns = {}
    for index in range(1, len(LENGTHS) + 1):
        for name in OP_PARAMETERS:
            columns[index, name] = values[:, names.index(f"@n.xm{index}.n{cell}[{name}]")]
    return columns, values[:, 0]


def run_sweep(device, corner, temp, out, finger_width=FINGER_WIDTH):
    library, osdi = kit_paths()
    name = table_name(device, corner, temp)
    folder = out / "run" / name.removesuffix(".txt")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    (folder / "sweep.sp").write_text(sweep_deck(device, corner, temp, library, finger_width))
    for stale in folder.glob("vds*.txt"):
        stale.unlink()

    # Simulate
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    outputs = [folder / f"vds{index}.txt" for index in range(len(VDS_VALUES))]
    if result.returncode or not all(path.exists() for path in outputs):
        raise RuntimeError(f"ngspice failed for {name}, see {folder / 'ngspice.log'}")

    # Collect the rows, L outermost
    cell = f"sg13_lv_{device}"
    vgs_count = round(VGS_MAX / VGS_STEP) + 1
    sweeps = [read_wrdata(path, cell) for path in outputs]
    rows = []
    for index, length in enumerate(LENGTHS, start=1):
        for vds, (columns, vgs) in zip(VDS_VALUES, sweeps):
            if len(vgs) != vgs_count:
                raise RuntimeError(f"{name}: VDS = {vds} V sweep has {len(vgs)} points, expected {vgs_count}")
            for point in range(vgs_count):
                op = [abs(columns[index, parameter][point]) for parameter in OP_PARAMETERS]
                rows.append(f"{length:.6g} {vds:.6g} {abs(vgs[point]):.6g} "
                            + " ".join(f"{value:.6e}" for value in op))

    # Write through a temporary file so a broken run never leaves a partial table
    title = (f"{TITLE} device={device} corner={corner} temp={temp} w={finger_width:g} "
             f"nl={len(LENGTHS)} nvds={len(VDS_VALUES)} nvgs={vgs_count}")
    partial = out / (name + ".partial")
    partial.write_text("\n".join([title, "# " + " ".join(COLUMNS), *rows]) + "\n")
    load(partial)
    partial.replace(out / name)
    return out / name


def sweep(out, workers=WORKERS, finger_width=FINGER_WIDTH):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPERATURES]
    print(f"gm/ID sweep: {len(jobs)} tables, {workers} workers, output in {out}", flush=True)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_sweep, *job, out, finger_width): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            device, corner, temp = futures[future]
            path = future.result()
            print(f"[{done:2d}/{len(jobs)}] {device} {corner} {temp:2d} C -> {path} "
                  f"({time.monotonic() - start:.1f} s)", flush=True)
    print(f"gm/ID sweep done in {time.monotonic() - start:.1f} s", flush=True)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.gmid", description="gm/ID tables for sg13_lv MOS")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep_command = commands.add_parser("sweep", help="simulate and write all tables")
    sweep_command.add_argument("--out", default="build/gmid")
    sweep_command.add_argument("--workers", type=int, default=WORKERS)
    sweep_command.add_argument("--finger-width", type=float, default=FINGER_WIDTH * 1e6, help="W per finger in um")

    point_command = commands.add_parser(
        "point", help="operating point of one device",
        epilog="Give --w to bias a device of that width, or --gmid to size W. Units are "
               "um for --l and --w, S/A for gm/ID, A/um for id_w, V for voltages and A^2/Hz "
               "for noise (flicker at 1 Hz).")
    point_command.add_argument("--device", choices=DEVICES, required=True)
    point_command.add_argument("--corner", choices=CORNERS, default="tt")
    point_command.add_argument("--temp", type=float, default=27)
    point_command.add_argument("--l", type=float, required=True, help="L in um")
    point_command.add_argument("--w", type=float, help="total W in um")
    point_command.add_argument("--gmid", type=float, help="gm/ID in S/A")
    point_command.add_argument("--id", type=parse_si, required=True, help="drain current in A, SI suffix allowed")
    point_command.add_argument("--vds", type=float, default=0.6, help="VDS magnitude in V")
    point_command.add_argument("--fingers", type=int)
    point_command.add_argument("--tables", default="build/gmid")
    args = parser.parse_args(argv)

    if args.command == "sweep":
        finger_count(args.finger_width * 1e-6, 1)
        sweep(args.out, args.workers, args.finger_width * 1e-6)
        return 0
    if (args.w is None) == (args.gmid is None):
        parser.error("give exactly one of --w and --gmid")
    try:
        table = load(device=args.device, corner=args.corner, temp=args.temp, directory=args.tables)
        length = args.l * 1e-6
        if args.w is not None:
            width = args.w * 1e-6
            fingers = finger_count(width, args.fingers)
            point = table.bias(width, length, args.id, args.vds, fingers)
        else:
            point = table.point(length, args.vds, gmid=args.gmid)
            width, fingers = table.width(args.gmid, args.id, length, args.vds, args.fingers)
    except GmidError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report = {
        "gm_id": point.gmid, "vgs": point.vgs, "vdsat": point.vdsat, "gm_gds": point.gain,
        "vth": point.vth, "id_w": point.density * 1e-6, "w_um": width * 1e6, "fingers": fingers,
        "gm": point.gmid * args.id, "sid": point.sid_per_amp * args.id, "sfl": point.sfl_per_amp * args.id,
    }
    for name, value in report.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
