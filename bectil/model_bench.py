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
HOLD = 1e-6
EDGE = 1e-9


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
    if DECODER not in decks.defined(netlist):
        raise BenchError(f"{netlist} defines no {DECODER}, list it in the bench's cells")


def code_stimulus(codes, bits=8):
    """Supply, reference and code sources around dac8 that hold each code for 1 us in turn,
    with 1 ns edges through 1 kOhm, as the staircase of benches/model_staircase.cir samples them."""
    codes = list(codes)
    if not codes:
        raise BenchError("the staircase needs at least one code")
    for code in codes:
        if not (isinstance(code, int) and 0 <= code < 2**bits):
            raise BenchError(f"code {code!r} is not one of the {2**bits} codes")
    level = lambda on: "{vdd}" if on else "0"
    lines = [
        "* Bectil 8-bit code steps, written by bectil.model_bench",
        "",
        "* supply and reference",
        "Vdd vdd 0 {vdd}",
        ".param iref=1u",
        f".csparam steps = {len(codes)}",
        f".csparam bits = {bits}",
        ".csparam supply = {vdd}",
        "Iref vdd ibias {iref}",
        "Rref vdd ibias 1G",
        "",
        f"* code bits, {len(codes)} codes of {HOLD * 1e6:g} us from 0 s, through 1 kOhm",
    ]

    # Write each bit's edges, a few points a line
    for bit in range(bits):
        states = [(code >> bit) & 1 for code in codes]
        points = [f"0 {level(states[0])}"]
        for step in range(1, len(codes)):
            if states[step] != states[step - 1]:
                edge = step * HOLD
                points += [f"{edge:.9g} {level(states[step - 1])}", f"{edge + EDGE:.9g} {level(states[step])}"]
        lines.append(f"Vc{bit} c{bit} 0 dc {level(states[0])} pwl(")
        lines += ["+ " + " ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
        lines.append("+ )")
    lines += [f"Rd{bit} c{bit} d{bit} 1k" for bit in range(bits)]
    lines += ["", "XDUT vdd 0 ibias " + " ".join(f"d{bit}" for bit in range(bits)) + " iout dac8", ""]
    return "\n".join(lines)


def read_steps(path, count):
    """Currents of a staircase file, one a step, in step order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path} ({error.strerror})") from None
    currents = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            step, current = (float(field) for field in fields)
        except ValueError:
            raise BenchError(f"{path}:{number}: expected a step and a current") from None
        if not (math.isfinite(current) and step == int(step) and 0 <= step < count):
            raise BenchError(f"{path}:{number}: step {fields[0]} of current {fields[1]} is not one of {count} steps")
        if int(step) in currents:
            raise BenchError(f"{path}:{number}: step {int(step)} appears twice")
        currents[int(step)] = current
    missing = [step for step in range(count) if step not in currents]
    if missing:
        raise BenchError(f"{path}: {len(missing)} of {count} steps missing, first {missing[0]}")
    return [currents[step] for step in range(count)]


def unit_resistance(forced, version):
    """Unit output resistance from the full-scale current at two forced outputs."""
    (_, output_low, current_low), (_, output_high, current_high) = forced
    if not current_low > current_high:
        raise BenchError("the full-scale current did not fall as the output was forced up")
    return (output_high - output_low) / (current_low - current_high) * version.units


def staircase(folder, header, netlist, codes):
    """Run the 8-bit staircase through codes and return their currents and the forced rows."""
    require_decoder(netlist)
    top = ROOT / "circuits/dac8.spice"
    decks.top_level(netlist, top, folder / "dac8_top.spice")
    (folder / "codes.cir").write_text(code_stimulus(codes))
    run_ngspice(folder, "Bectil 8-bit model staircase", [header, netlist, folder / "dac8_top.spice",
                                                         folder / "codes.cir", ROOT / "benches/model_staircase.cir"])
    return read_steps(folder / "sweep.txt", len(codes)), read_forced(folder / "forced.txt")


def write_table(path, header, columns):
    lines = [f"# {header}"] + [" ".join(f"{value:.10e}" if isinstance(value, float) else str(value) for value in row)
                               for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def agreement(folder, header, netlist, version=model.DAC6):
    if version is model.DAC8:
        measured, forced = staircase(folder, header, netlist, range(version.codes))
        figures, predicted = compare(measured, forced, version, codes=True)
        sweep_inl, model_inl = linearity.extract(measured).inl, linearity.extract(predicted).inl
        codes = range(version.codes)
        write_table(folder / "inl.txt", "code sweep_current_a model_current_a sweep_inl_lsb model_inl_lsb",
                    [list(codes), measured, predicted, [sweep_inl[code] for code in codes],
                     [model_inl[code] for code in codes]])
        print(f"wrote {folder / 'inl.txt'}", file=sys.stderr)
        return figures
    top = ROOT / "circuits/dac6.spice"
    stimulus, sweep = ROOT / "benches/code_staircase.cir", ROOT / "benches/model_staircase.cir"
    decks.top_level(netlist, top, folder / f"{top.stem}_top.spice")
    run_ngspice(folder, "Bectil model sweep", [header, netlist, folder / f"{top.stem}_top.spice", stimulus, sweep])
    return compare(linearity.read_sweep(folder / "sweep.txt", 6), read_forced(folder / "forced.txt"), version)


def compare(measured, forced, version=model.DAC6, codes=False):
    """Figures of one seed's sweep and of the model built from its major codes,
    and with codes the model's current at every code."""
    if len(measured) != version.codes:
        raise BenchError(f"the sweep holds {len(measured)} codes, the {version.name} version has {version.codes}")

    # Build the model's codes from the major codes of the same seed
    r_unit = unit_resistance(forced, version)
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
    return (figures, predicted) if codes else figures


# model8: the 8-bit model from one seed's transistor currents at 21 codes
MODEL8_CODES = (0, 1, 2, 4, 8) + tuple(16 * segment for segment in range(1, 16))
MODEL8_NOTE = ("note: every figure is the model's, built from this seed's transistor currents "
               "at codes 0, 1, 2, 4, 8, each 16k and 255")


def model8_figures(points, forced, version=model.DAC8):
    """The model's figures and its current at every code, from the transistor currents at
    MODEL8_CODES ({code: current}) and the code-255 rows with the output forced."""
    if set(points) != set(MODEL8_CODES):
        stray = sorted(set(points) ^ set(MODEL8_CODES))
        raise BenchError(f"the model needs the currents of codes {', '.join(map(str, MODEL8_CODES))}, "
                         f"first missing or extra {stray[0]}")
    for code, current in points.items():
        if not math.isfinite(current):
            raise BenchError(f"the current of code {code} is not finite")

    # Bits from codes 2^k, segment k - 1 from the step between codes 16(k - 1) and 16k
    r_unit = unit_resistance(forced, version)
    groups, leakage = model.groups_from_major_codes(points, r_unit, version=version)

    # Refuse a bit or segment far from its share, which a code that did not take leaves
    mean_unit = sum(groups) / version.units
    for name, current, count in zip(model.group_names(version), groups, model.unit_counts(version)):
        if not 0.5 < current / (count * mean_unit) < 1.5:
            raise BenchError(f"{name} of {count} units carries {current * 1e9:.4g} nA against "
                             f"{count * mean_unit * 1e9:.4g} nA from the mean unit, so the codes that give it are wrong")
    predicted = model.code_currents(groups, leakage, r_unit, version=version)
    result = linearity.extract(predicted)
    full_scale = forced[0][2]
    figures = {
        "dnl_max_lsb": result.dnl_max_lsb,
        "inl_max_lsb": result.inl_max_lsb,
        "dnl_worst_code": result.dnl_worst_code,
        "inl_worst_code": result.inl_worst_code,
        "monotonic": int(result.monotonic),
        "ifs_ua": predicted[-1] * 1e6,
        "code255_error_lsb": (predicted[-1] - full_scale) / result.lsb,
        "r_unit_gohm": r_unit / 1e9,
        "leakage_per_unit_pa": leakage * 1e12,
        "weight_sigma_pct": model.weight_sigma(groups, version) * 100,
    }
    return figures, result


def model8(folder, header, netlist):
    currents, forced = staircase(folder, header, netlist, MODEL8_CODES)
    figures, result = model8_figures(dict(zip(MODEL8_CODES, currents)), forced)

    # Keep the transistor currents by code, and the model's every code
    write_table(folder / "points.txt", "code current_a",
                [list(MODEL8_CODES) + [255], currents + [forced[0][2]]])
    codes = range(model.DAC8.codes)
    write_table(folder / "model_inl.txt", "code model_current_a model_inl_lsb",
                [list(codes), result.currents, [result.inl[code] for code in codes]])
    print(f"wrote {folder / 'model_inl.txt'}", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.model_bench",
                                     description="Run the model's command benches inside signoff.")
    parser.add_argument("bench", choices=("fit", "agreement", "agreement8", "model8"))
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = decks.environment()
        if args.bench == "fit":
            figures = fit(folder, header, netlist)
        elif args.bench == "model8":
            figures = model8(folder, header, netlist)
        else:
            figures = agreement(folder, header, netlist, model.DAC8 if args.bench == "agreement8" else model.DAC6)
    except (BenchError, model.ParameterError, linearity.SweepError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    if args.bench == "model8":
        print(MODEL8_NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
