"""Bectil model benches"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from bectil import decks, linearity, model

ROOT = Path(__file__).resolve().parents[1]
PRINTED = re.compile(r"^(fit|mirror)_(\w+) = (\S+)$")
DECODER = "decoder8"
BenchError = decks.DeckError


def run_ngspice(folder, title, includes):
    """Run one deck in the run folder and return its output."""
    decks.write_spiceinit(folder)
    deck = folder / "model.sp"
    deck.write_text("\n".join([title] + [f".include {path}" for path in includes] + [".end", ""]))
    print(f"running ngspice on {deck}", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'model.log'}")
    decks.check_log(result.stdout + result.stderr, folder / "model.log")
    return result.stdout


def printed_values(output):
    values = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            value = float(match.group(3))
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)}_{match.group(2)} is not finite")
            values[match.group(1), match.group(2)] = value
    return values


# model_fit: block benches, parameters, the model's figures
def fit(folder, header, netlist):
    output = run_ngspice(folder, "Bectil model fit", [header, netlist, ROOT / "benches/model_fit.cir"])
    values = printed_values(output)
    fitted = ("mirror_geometry", "mirror_lambda")
    mirror_names = ("v_in_a", "v_in_b", "v_a", "v_b", "i_a", "i_b")
    required = [("fit", name) for name in model.PARAMETERS if name not in fitted]
    required += [("mirror", name) for name in mirror_names]
    missing = [f"{kind}_{name}" for kind, name in required if (kind, name) not in values]
    if missing:
        raise BenchError(f"the fit deck printed no {missing[0]}, see {folder / 'model.log'}")

    # Fit the NMOS mirror, then collect the parameters
    mirror = {name: values["mirror", name] for name in mirror_names}
    reference = model.REFERENCE + (values["fit", "vdd"] - mirror["v_in_a"]) / model.REFERENCE_SHUNT
    geometry, lam = model.fit_mirror(reference, mirror["v_in_a"], mirror["v_a"], mirror["i_a"],
                                     mirror["v_b"], mirror["i_b"])
    parameters = {name: values["fit", name] for name in model.PARAMETERS if name not in fitted}
    parameters.update(mirror_geometry=geometry, mirror_lambda=lam)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    model.write_parameters(folder / "parameters.txt", parameters, f"Bectil model parameters, {corner}")
    model.read_parameters(folder / "parameters.txt")
    print(f"wrote {folder / 'parameters.txt'}", file=sys.stderr)

    # Evaluate the model
    r_cascode = model.unit_resistance(parameters["gm_c"], parameters["gmb_c"],
                                      1 / parameters["gds_c"], 1 / parameters["gds_s"])
    r_formula = model.unit_resistance(parameters["gm_c"], parameters["gmb_c"],
                                      1 / parameters["gds_c"], 1 / parameters["gds_s"], parameters["g_leak"])
    r_first_order = parameters["gm_c"] / (parameters["gds_c"] * parameters["gds_s"])
    gm_id = parameters["gm_s"] / parameters["unit_current"]
    return {
        "model_ifs_ua": model.full_scale(parameters) * 1e6,
        "model_noise_pa": model.noise_density(parameters) * 1e12,
        "rout_formula_gohm": r_formula / 1e9,
        "rout_cascode_gohm": r_cascode / 1e9,
        "rout_first_order_gohm": r_first_order / 1e9,
        "leak_ohm_gohm": 1 / parameters["g_leak"] / 1e9,
        "rout_sweep_gohm": parameters["r_sweep"] / 1e9,
        "rout_ratio": r_formula / parameters["r_sweep"],
        "mirror_geometry": geometry,
        "mirror_lambda_per_v": lam,
        "sigma_u_pct": model.sigma_unit(gm_id, 2e-6, 10e-6) * 100,
        "unit_gmid": gm_id,
    }


# model: one seed's sweep against the model built from its major codes
def read_forced(path):
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number row") from None
    if len(rows) != 2 or any(len(row) != 3 for row in rows):
        raise BenchError(f"{path}: expected two rows of force, output and current")
    return rows


def require_decoder(netlist):
    """The 8-bit decoder has no schematic under circuits/, so it must come from the cell netlist."""
    defined = {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
               if (match := decks.SUBCKT.match(line))}
    if DECODER not in defined:
        raise BenchError(f"{netlist} defines no {DECODER}, list it in the bench's cells")


def agreement(folder, header, netlist, version=model.DAC6):
    if version is model.DAC6:
        top, bits = ROOT / "circuits/dac6.spice", 6
        stimulus, sweep = ROOT / "benches/code_staircase.cir", ROOT / "benches/model_staircase.cir"
    else:
        top, bits = ROOT / "circuits/dac8.spice", 8
        stimulus, sweep = ROOT / "benches/code_sweep8.cir", ROOT / "benches/model_sweep.cir"
        require_decoder(netlist)
    decks.top_level(netlist, top, folder / f"{top.stem}_top.spice")
    run_ngspice(folder, "Bectil model sweep", [header, netlist, folder / f"{top.stem}_top.spice", stimulus, sweep])
    return compare(linearity.read_sweep(folder / "sweep.txt", bits), read_forced(folder / "forced.txt"), version)


def compare(measured, forced, version=model.DAC6):
    """Figures of one seed's sweep and of the model built from its major codes."""
    if len(measured) != version.codes:
        raise BenchError(f"the sweep holds {len(measured)} codes, the {version.name} version has {version.codes}")
    (_, output_low, current_low), (_, output_high, current_high) = forced
    if not current_low > current_high:
        raise BenchError("the full-scale current did not fall as the output was forced up")

    # Build the model's codes from the major codes of the same seed
    r_array = (output_high - output_low) / (current_low - current_high)
    r_unit = r_array * version.units
    groups, leakage = model.groups_from_major_codes(measured, r_unit, version=version)
    predicted = model.code_currents(groups, leakage, r_unit, version=version)
    transistors = linearity.extract(measured)
    predicted_inl = linearity.extract(predicted).inl
    errors = {code: predicted_inl[code] - transistors.inl[code] for code in transistors.inl}
    worst = linearity.worst(errors)

    # Report the sweep's own figures apart from the model's
    figures = linearity.figures(transistors, prefix="sweep_")
    figures.update({
        "inl_error_lsb": abs(errors[worst]),
        "inl_error_code": worst,
        "model_inl_max_lsb": linearity.extract(predicted).inl_max_lsb,
        "r_unit_gohm": r_unit / 1e9,
        "leakage_per_unit_pa": leakage * 1e12,
        "weight_sigma_pct": model.weight_sigma(groups, version) * 100,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.model_bench",
                                     description="Run the model's command benches inside signoff.")
    parser.add_argument("bench", choices=("fit", "agreement", "agreement8"))
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = decks.environment()
        if args.bench == "fit":
            figures = fit(folder, header, netlist)
        else:
            figures = agreement(folder, header, netlist, model.DAC8 if args.bench == "agreement8" else model.DAC6)
    except (BenchError, model.ParameterError, linearity.SweepError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
