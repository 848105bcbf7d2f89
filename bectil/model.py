"""Bectil error and noise model"""

import argparse
import importlib.util
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from bectil import gmid, headroom, linearity, sizing

# Product figures of the two versions
LOAD_OHM = 100e3
REFERENCE = 1e-6
REFERENCE_SHUNT = 1e9


@dataclass(frozen=True)
class Version:
    name: str
    unit: float
    binary_bits: int
    segments: int
    segment_units: int
    replica_units: int

    @property
    def units(self):
        return 2**self.binary_bits - 1 + self.segments * self.segment_units

    @property
    def codes(self):
        return self.units + 1


DAC6 = Version("6-bit binary", 50e-9, 6, 0, 0, 20)
DAC8 = Version("8-bit segmented", 12.5e-9, 4, 15, 16, 80)


class ParameterError(ValueError):
    pass


class PlacementError(ValueError):
    pass


# Mirror ratio
def geometry_ratio(w1, l1, w2, l2):
    """W2 L1 / W1 L2 of a mirror from device 1 to device 2."""
    return (w2 * l1) / (w1 * l2)


def mirror_ratio(geometry, lam, vds1, vds2):
    """I2/I1 = (W2 L1/W1 L2)(1 + lambda VDS2)/(1 + lambda VDS1)."""
    return geometry * (1 + lam * vds2) / (1 + lam * vds1)


def fit_mirror(current_in, vds_in, vds_a, current_a, vds_b, current_b):
    """Geometry ratio and lambda of a mirror from its output current at two output voltages."""
    lam = (current_b - current_a) / (current_a * vds_b - current_b * vds_a)
    geometry = current_a / current_in * (1 + lam * vds_in) / (1 + lam * vds_a)
    return geometry, lam


# Unit output resistance
def unit_resistance(gm_c, gmb_c, rds_c, rds_s, g_leak=0.0):
    """R_unit = (gm_c + gmb_c) rds_c rds_s + rds_c + rds_s, in parallel with the drain node's
    junction and gate leakage conductance, which takes over when hot."""
    cascode = (gm_c + gmb_c) * rds_c * rds_s + rds_c + rds_s
    return 1 / (1 / cascode + g_leak)


# Unit matching
def sigma_unit(gm_id, w, l, kind="pmos"):
    """sigma_u^2 = (gm/ID sigma_VT)^2 + sigma_beta^2 + (sigma_W/W)^2 + (sigma_L/L)^2,
    with the kit's coefficients, as the sizing uses it."""
    return sizing.sigma_current(kind, gm_id, w, l)


# Code currents
def unit_counts(version=DAC6):
    """Units behind each binary bit and each segment, in code order."""
    return [2**bit for bit in range(version.binary_bits)] + [version.segment_units] * version.segments


def switch_states(code, version=DAC6):
    """On state of every binary bit and thermometer segment for one code."""
    binary = [(code >> bit) & 1 for bit in range(version.binary_bits)]
    top = code >> version.binary_bits
    return binary + [int(segment < top) for segment in range(version.segments)]


def code_current(code, group_currents, leakage_per_unit, r_unit, r_load=LOAD_OHM, version=DAC6):
    """Current into the load: the groups that the code turns on, the off switches' leakage,
    less the bow of the on units' output resistance into the load."""
    counts = unit_counts(version)
    states = switch_states(code, version)
    on = sum(current for current, state in zip(group_currents, states) if state)
    units_on = sum(count for count, state in zip(counts, states) if state)
    leakage = leakage_per_unit * (version.units - units_on)
    return (on + leakage) / (1 + r_load * units_on / r_unit)


def code_currents(group_currents, leakage_per_unit, r_unit, r_load=LOAD_OHM, version=DAC6):
    return [code_current(code, group_currents, leakage_per_unit, r_unit, r_load, version)
            for code in range(version.codes)]


def groups_from_major_codes(currents, r_unit, r_load=LOAD_OHM, version=DAC6):
    """Short-circuit bit and segment currents and leakage per unit from the major codes.
    Bit k is code 2^k alone, and segment s the step from code s * 2^b to (s + 1) * 2^b,
    b being the number of binary bits."""
    units = version.units
    counts = unit_counts(version)
    leakage_per_unit = currents[0] / units
    groups = []
    for bit in range(version.binary_bits):
        count = counts[bit]
        loaded = currents[2**bit] * (1 + r_load * count / r_unit)
        groups.append(loaded - leakage_per_unit * (units - count))
    below = 0.0
    for segment in range(version.segments):
        on = (segment + 1) * version.segment_units
        loaded = currents[(segment + 1) << version.binary_bits] * (1 + r_load * on / r_unit)
        total = loaded - leakage_per_unit * (units - on)
        groups.append(total - below)
        below = total
    return groups, leakage_per_unit


def group_names(version=DAC6):
    """Bit and segment lines in code order, as the layout names them (A0, ..., S0, ...)."""
    return [f"A{bit}" for bit in range(version.binary_bits)] + [f"S{segment}" for segment in range(version.segments)]


# Systematic error of a drawn placement
def bowl_errors(placement, bowl):
    """Relative error of each line's current under a bowl across a square grid,
    error(r, c) = bowl ((r - m)^2 + (c - m)^2) / (2 m^2) with m the grid's centre,
    so a cell in a corner is bowl above one at the centre. placement maps every
    (row, column) of the grid to a line name or None."""
    if not placement:
        raise PlacementError("the placement is empty")
    for cell in placement:
        if not (isinstance(cell, tuple) and len(cell) == 2 and all(isinstance(index, int) for index in cell)):
            raise PlacementError(f"cell {cell!r} is not a (row, column) pair")
    size = max(max(row, column) for row, column in placement) + 1
    cells = {(row, column) for row in range(size) for column in range(size)}
    if set(placement) != cells:
        stray = sorted(set(placement) ^ cells)[0]
        raise PlacementError(f"the placement is not a full {size} by {size} grid, first wrong cell {stray}")
    if size < 2:
        raise PlacementError("the placement needs a grid of 2 by 2 or more")
    centre = (size - 1) / 2
    totals, counts = {}, {}
    for (row, column), line in placement.items():
        if line is None:
            continue
        if not isinstance(line, str) or not line:
            raise PlacementError(f"cell {(row, column)} holds {line!r}, not a line name")
        error = bowl * ((row - centre) ** 2 + (column - centre) ** 2) / (2 * centre**2)
        totals[line] = totals.get(line, 0.0) + error
        counts[line] = counts.get(line, 0) + 1
    return {line: totals[line] / counts[line] for line in totals}


def placement_errors(placement, bowl, version=DAC8):
    """Relative error of each group in code order, from a placement that must hold
    exactly the version's lines with their unit counts."""
    errors = bowl_errors(placement, bowl)
    counts = {line: sum(1 for entry in placement.values() if entry == line) for line in errors}
    names = group_names(version)
    expected = dict(zip(names, unit_counts(version)))
    if set(counts) != set(names):
        stray = sorted(set(counts) ^ set(names))[0]
        raise PlacementError(f"the placement's lines differ from the {version.name} version's, first {stray}")
    for name in names:
        if counts[name] != expected[name]:
            raise PlacementError(f"the placement holds {counts[name]} units of {name}, expected {expected[name]}")
    return [errors[name] for name in names]


def load_placement(spec):
    """Call FUNCTION of a layout script given as PATH:FUNCTION, from the script's own folder."""
    path, colon, function = spec.rpartition(":")
    if not colon or not path or not function:
        raise PlacementError(f"give the placement as PATH:FUNCTION, not {spec!r}")
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} does not exist")
    sys.path.insert(0, str(path.resolve().parent))
    try:
        specification = importlib.util.spec_from_file_location(f"placement_{path.stem}", path)
        module = importlib.util.module_from_spec(specification)
        specification.loader.exec_module(module)
    finally:
        sys.path.pop(0)
    if not callable(getattr(module, function, None)):
        raise PlacementError(f"{path} has no function {function}")
    placement = getattr(module, function)()
    if not isinstance(placement, dict):
        raise PlacementError(f"{spec} returned a {type(placement).__name__}, not a dict of cells")
    return placement


def weight_sigma(groups, version=DAC6):
    """Unit sigma estimated from the bit currents' deviation from their binary weights."""
    counts = unit_counts(version)
    mean_unit = sum(groups) / sum(counts)
    scaled = []
    for current, count in zip(groups, counts):
        deviation = current / (count * mean_unit) - 1
        scaled.append(deviation * math.sqrt(count / (1 - count / sum(counts))))
    return math.sqrt(sum(value**2 for value in scaled) / len(scaled))


# Full scale
def full_scale(parameters, version=DAC6):
    """Full-scale current from the reference through the NMOS mirror, the replica and the array.
    The on switches hold the units' drains at v_a, one switch VSG above their grounded gates,
    so the units' VSD does not follow the output while the switches stay saturated."""
    p = parameters
    vdd = p["vdd"]
    reference = REFERENCE + (vdd - p["v_diode"]) / REFERENCE_SHUNT
    sink = reference * mirror_ratio(p["mirror_geometry"], p["mirror_lambda"], p["v_diode"], p["v_pb"])
    gates = version.replica_units + version.units
    replica = sink - gates * p["gate_current"]
    r_unit = unit_resistance(p["gm_c"], p["gmb_c"], 1 / p["gds_c"], 1 / p["gds_s"], p["g_leak"])
    lam = 1 / (p["unit_current"] * r_unit)
    unit = replica / version.replica_units * mirror_ratio(1.0, lam, vdd - p["v_pb"], vdd - p["v_a"])
    return version.units * unit


def noise_density(parameters, version=DAC6):
    """Output noise: the bias chain's noise, common to every unit, plus each unit's own."""
    p = parameters
    unit_own = p["noise_unit"]
    chain = math.sqrt(max(p["noise_probe"] ** 2 - unit_own**2, 0.0))
    return math.sqrt((version.units * chain) ** 2 + version.units * unit_own**2)


# Parameter file
PARAMETERS = (
    "vdd", "v_diode", "v_pb", "v_pc", "v_a", "unit_current", "gate_current",
    "mirror_geometry", "mirror_lambda", "gm_c", "gmb_c", "gds_c", "gds_s", "gm_s",
    "g_leak", "r_sweep", "noise_probe", "noise_unit",
)


def write_parameters(path, parameters, title):
    lines = [f"# {title}"] + [f"{name} = {parameters[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a 'name = value' file. Every parameter must be there once, finite."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ParameterError(f"{path}: cannot read parameters ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not a text file") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in PARAMETERS:
            raise ParameterError(f"{path}:{number}: expected a known 'name = value', found {line!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} appears twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} = {value.strip()!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: {name} is not finite")
        values[name] = number_value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ParameterError(f"{path}: {len(missing)} parameter(s) missing, first {missing[0]}")
    return values


# Yield over mismatch seeds
def sample_linearity(version, sigma_u, generator, r_unit=math.inf, systematic=None):
    """Endpoint DNL and INL of one seed with every unit drawn on its own, each group
    moved by its systematic relative error. A seed draws the same units with or
    without the systematic error."""
    counts = unit_counts(version)
    systematic = systematic or [0.0] * len(counts)
    if len(systematic) != len(counts):
        raise ValueError(f"{len(systematic)} systematic errors for the {len(counts)} groups of the {version.name} version")
    groups = []
    for count, error in zip(counts, systematic):
        drawn = sum(1 + sigma_u * generator.gauss(0, 1) for _ in range(count))
        groups.append(version.unit * (drawn + count * error))
    return linearity.extract(code_currents(groups, 0.0, r_unit, version=version))


def segment_edge(code, version):
    return version.segments > 0 and code % 2**version.binary_bits == 0


def yield_run(version, sigma_u, seeds, r_unit=math.inf, dnl_limit=0.5, inl_limit=0.75, dnl_stretch=0.3, seed=1,
              systematic=None):
    generator = random.Random(seed)
    dnl, inl, edges = [], [], 0
    for _ in range(seeds):
        result = sample_linearity(version, sigma_u, generator, r_unit, systematic)
        dnl.append(result.dnl_max_lsb)
        inl.append(result.inl_max_lsb)
        edges += segment_edge(result.dnl_worst_code, version)
    figures = {
        "seeds": seeds,
        "dnl_yield": sum(value <= dnl_limit for value in dnl) / seeds,
        "dnl_stretch_yield": sum(value <= dnl_stretch for value in dnl) / seeds,
        "inl_yield": sum(value <= inl_limit for value in inl) / seeds,
        "both_yield": sum(d <= dnl_limit and i <= inl_limit for d, i in zip(dnl, inl)) / seeds,
        "dnl_median": sorted(dnl)[seeds // 2],
        "dnl_p99": sorted(dnl)[min(seeds - 1, int(0.99 * seeds))],
        "dnl_worst": max(dnl),
        "inl_median": sorted(inl)[seeds // 2],
        "inl_p99": sorted(inl)[min(seeds - 1, int(0.99 * seeds))],
        "inl_worst": max(inl),
    }
    if version.segments:
        figures["dnl_worst_at_segment_edge"] = edges / seeds
    return figures


def worst_of(runs):
    """Lowest yield and highest DNL and INL figures over several generator seeds."""
    worst = {}
    for name in runs[0]:
        values = [run[name] for run in runs]
        if name == "seeds":
            continue
        if name.endswith("_yield"):
            worst[name] = min(values)
        else:
            worst[name] = max(values)
    return worst


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.model",
                                     description="DNL and INL yield of the DAC over model seeds.")
    parser.add_argument("parameters", help="parameter file written by the model_fit bench")
    parser.add_argument("--version", choices=("6", "8"), default="6")
    parser.add_argument("--seeds", type=int, default=10000)
    parser.add_argument("--generator-seed", type=int, nargs="+", default=[1],
                        help="seeds of the random generator, each a run of --seeds model seeds (default: 1)")
    parser.add_argument("--tables", default="build/gmid",
                        help="gm/ID tables for the 8-bit unit (the 6-bit unit's gm/ID comes from the parameters)")
    parser.add_argument("--unit-w", type=float, help="8-bit unit source W in m (default: from its netlist)")
    parser.add_argument("--unit-l", type=float, help="8-bit unit source L in m (default: from its netlist)")
    parser.add_argument("--r-unit", type=float,
                        help="8-bit unit output resistance in ohm for the bow (default: no bow)")
    parser.add_argument("--bowl", type=float,
                        help="systematic bowl across the array, corner over centre, as a fraction (0.01 for 1 %%)")
    parser.add_argument("--placement", metavar="PATH:FUNCTION",
                        help="layout script and its function that returns {(row, column): line or None}")
    args = parser.parse_args(argv)
    if args.seeds < 1:
        parser.error("--seeds must be 1 or more")
    if (args.bowl is None) != (args.placement is None):
        parser.error("give --bowl and --placement together")
    if args.bowl is not None and not (math.isfinite(args.bowl) and abs(args.bowl) < 1):
        parser.error(f"--bowl {args.bowl} is not a fraction")

    # Read the fitted parameters, and the placement for a bowl
    version = DAC6 if args.version == "6" else DAC8
    try:
        parameters = read_parameters(args.parameters)
        systematic = None
        if args.bowl is not None:
            systematic = placement_errors(load_placement(args.placement), args.bowl, version)
    except (ParameterError, PlacementError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Find the unit's sigma and output resistance
    if args.version == "6":
        gm_id = parameters["gm_s"] / parameters["unit_current"]
        w, l = headroom.unit_devices(6)["source"]
    else:
        try:
            w, l = headroom.unit_devices(8)["source"]
            w, l = args.unit_w or w, args.unit_l or l
            table = gmid.load(device="pmos", corner="tt", temp=27, directory=args.tables)
            gm_id = table.bias(w, l, version.unit).gmid
        except (gmid.GmidError, headroom.HeadroomError) as error:
            print(f"model: error: {error}", file=sys.stderr)
            return 1
    sigma_u = sigma_unit(gm_id, w, l)
    if args.version == "6":
        r_unit = unit_resistance(parameters["gm_c"], parameters["gmb_c"],
                                 1 / parameters["gds_c"], 1 / parameters["gds_s"], parameters["g_leak"])
    else:
        r_unit = args.r_unit if args.r_unit else math.inf
    bowl = f"{args.bowl:.3%} bowl from {args.placement}" if systematic else "no bowl"
    print(f"{version.name}: gm/ID {gm_id:.2f}, W/L {w * 1e6:g}/{l * 1e6:g} um, sigma_u {sigma_u:.3%}, "
          f"R_unit {r_unit / 1e9:.4g} GOhm, {bowl}, {args.seeds} seeds", file=sys.stderr)
    print(f"sigma_u_pct = {sigma_u * 100:.4f}")

    # Print the bowl's own error
    if systematic:
        alone = sample_linearity(version, 0.0, random.Random(0), r_unit, systematic)
        print(f"bowl_pct = {args.bowl * 100:g}")
        print(f"bowl_dnl_max_lsb = {alone.dnl_max_lsb:.6g}")
        print(f"bowl_inl_max_lsb = {alone.inl_max_lsb:.6g}")

    # Draw the seeds of each generator seed
    runs = []
    for seed in args.generator_seed:
        print(f"running generator seed {seed}", file=sys.stderr, flush=True)
        runs.append(yield_run(version, sigma_u, args.seeds, r_unit, seed=seed, systematic=systematic))
        print(f"generator_seed = {seed}")
        print_figures(runs[-1])
    if len(runs) > 1:
        print_figures(worst_of(runs), prefix="worst_")
    return 0


if __name__ == "__main__":
    sys.exit(main())
