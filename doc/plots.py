#!/usr/bin/env python3
"""Bectil datasheet plots"""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from bectil import linearity

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
SIZE = (6.0, 3.4)
DPI = 100


class PlotError(RuntimeError):
    pass


def read_columns(path, columns=2):
    """Rows of numbers from a wrdata file, every row complete."""
    if not path.exists():
        raise PlotError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise PlotError(f"{path}:{number}: expected {columns} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number row") from None
    if not rows:
        raise PlotError(f"{path} holds no data")
    return [list(column) for column in zip(*rows)]


def printed(path, name):
    """Last value printed as 'name = number' in a run log."""
    if not path.exists():
        raise PlotError(f"{path} is missing")
    values = re.findall(rf"^{name} = (\S+)$", path.read_text(), re.MULTILINE)
    if not values:
        raise PlotError(f"{path} prints no {name}")
    return float(values[-1])


def save(figure, out, name):
    figure.tight_layout()
    path = out / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# Plot each figure
def sorted_samples(run, bench):
    samples = sorted((run / "spec" / bench).glob("tt_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
    if len(samples) < 2:
        raise PlotError(f"{run}/spec/{bench} holds {len(samples)} mismatch samples")
    return samples


def dnl_inl_plot(results, title, out, name):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for result in results:
        codes = sorted(result.dnl)
        top.plot(codes, [result.dnl[code] for code in codes], color="tab:blue", alpha=0.3, linewidth=0.8)
        codes = sorted(result.inl)
        bottom.plot(codes, [result.inl[code] for code in codes], color="tab:blue", alpha=0.3, linewidth=0.8)
    for axis, label, limit in ((top, "DNL (LSB)", 0.5), (bottom, "INL (LSB)", 0.75)):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    top.set_title(title)
    bottom.set_xlabel("code")
    save(figure, out, name)


def linearity_plot(run, out):
    # Read the model bench's sweep, which the linearity rows judge in a signoff run
    samples = sorted_samples(run, "model")
    results = [linearity.extract(linearity.read_sweep(sample / "sweep.txt")) for sample in samples]
    dnl_inl_plot(results, f"DNL and INL, tt, {len(samples)} mismatch seeds, extracted core", out, "linearity.png")


def linearity8_plot(run, out):
    # Read model8's codes, which the dac8_dnl and dac8_inl rows judge
    samples = sorted_samples(run, "model8")
    results = []
    for sample in samples:
        code, current, _ = read_columns(sample / "model_inl.txt", columns=3)
        if [int(value) for value in code] != list(range(256)):
            raise PlotError(f"{sample}/model_inl.txt does not hold codes 0 to 255 in order")
        results.append(linearity.extract(current))
    dnl_inl_plot(results, f"8-bit DNL and INL, model8, tt, {len(samples)} mismatch seeds", out, "linearity8.png")


def compliance_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run / f"spec/compliance/{corner}"
        voltage, current = read_columns(folder / "curve_vdd.txt")
        reach = printed(folder / "run.log", "reach_v")
        axis.plot(voltage, [value * 1e6 for value in current], color=COLOURS[corner],
                  label=f"{corner}, 0.1 LSB to {reach:.3f} V")
        axis.axvline(reach, color=COLOURS[corner], linestyle=":", linewidth=1)
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("code 63 current (uA)")
    axis.set_title("Full-scale current against output voltage, up to VDD")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out, "compliance.png")


def step_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, current = read_columns(run / f"spec/step/{corner}/step.txt")
        # Keep the first edge only, since the deck runs the full-scale edges after it
        window = [(t, i) for t, i in zip(time, current) if 4e-6 <= t <= 11e-6]
        axis.plot([(t - 5e-6) * 1e6 for t, _ in window], [i * 1e6 for _, i in window],
                  color=COLOURS[corner], label=corner, linewidth=0.9)
    axis.set_xlim(-1, 6)
    axis.set_xlabel("time after the code edge (us)")
    axis.set_ylabel("output current (uA)")
    axis.set_title("Code 31 to 32 step into 100 kOhm and 5 pF")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, out, "step.png")


def noise_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, voltage = read_columns(run / f"spec/noise/{corner}/spectrum.txt")
        density = [v / (100e3 / math.sqrt(1 + (2 * math.pi * f * 100e3 * 5e-12) ** 2)) * 1e12
                   for f, v in zip(frequency, voltage)]
        axis.loglog(frequency, density, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (pA/rtHz)")
    axis.set_title("Output current noise at code 63, from .noise")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    save(figure, out, "noise.png")


SWEEP_LABELS = {
    "temp": {"tt": "tt, 1.2 V", "ss_cold": "ss, 1.08 V", "ff_hot": "ff, 1.32 V"},
    "vdd": {"tt": "tt, 27 C", "ss_cold": "ss, 0 C", "ff_hot": "ff, 70 C"},
}
SWEEP_NAMES = {"temp": "temperature", "vdd": "supply"}


def sweep_plot(folder, variable, unit, out, name):
    """Full scale and power against temperature or supply from one signoff sim --at run."""
    figure, left = plt.subplots(figsize=SIZE)
    right = left.twinx()
    for corner in CORNERS:
        points = []
        for run in (folder / "spec/fullscale").glob(f"{corner}_{variable}_*"):
            setting = float(run.name.rsplit("_", 1)[1])
            points.append((setting, printed(run / "run.log", "ifs_ua")))
        if not points:
            raise PlotError(f"{folder}/spec/fullscale holds no {corner} run against {variable}")
        points.sort()
        left.plot([p[0] for p in points], [p[1] for p in points], "o-", color=COLOURS[corner],
                  label=SWEEP_LABELS[variable][corner])
    points = []
    for run in (folder / "spec/power").glob(f"tt_{variable}_*"):
        points.append((float(run.name.rsplit("_", 1)[1]), printed(run / "run.log", "p_fs_uw")))
    if not points:
        raise PlotError(f"{folder}/spec/power holds no tt run against {variable}")
    points.sort()
    right.plot([p[0] for p in points], [p[1] for p in points], "s--", color="grey",
               label=f"power, {SWEEP_LABELS[variable]['tt']}")
    left.set_xlabel(f"{SWEEP_NAMES[variable]} ({unit})")
    left.set_ylabel("full-scale current (uA)")
    right.set_ylabel("full-scale power (uW)")
    left.set_ylim(3.024, 3.276)
    right.set_ylim(0, 14)
    left.grid(alpha=0.3)
    left.legend(loc="lower left")
    right.legend(loc="lower right")
    left.set_title(f"Full scale and power against {SWEEP_NAMES[variable]}")
    save(figure, out, name)


def load8_plot(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    for corner in CORNERS:
        code, current = read_columns(run / f"spec/load8/{corner}/codes.txt")
        points = dict(zip(code, current))
        if 0 not in points or 255 not in points:
            raise PlotError(f"{run}/spec/load8/{corner}/codes.txt lacks code 0 or 255")
        lsb = (points[255] - points[0]) / 255
        error = [(value - points[0]) / lsb - number for number, value in zip(code, current)]
        top.plot(code, [value * 1e6 for value in current], "o", color=COLOURS[corner], label=corner, markersize=4)
        bottom.plot(code, error, "o-", color=COLOURS[corner], label=corner, markersize=4, linewidth=0.8)
    top.set_ylabel("output current (uA)")
    top.set_title("8-bit version, codes loaded through the serial port")
    bottom.set_ylabel("error from the line (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend()
    save(figure, out, "load8.png")


def step8_plot(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), sharey=True)
    for axis, edge, title in zip(axes, (5e-6, 25e-6), ("127 to 128", "143 to 144")):
        for corner in CORNERS:
            time, current = read_columns(run / f"spec/step8/{corner}/step.txt")
            window = [(t, i) for t, i in zip(time, current) if edge - 1e-6 <= t <= edge + 3e-6]
            if not window:
                raise PlotError(f"{run}/spec/step8/{corner}/step.txt has no samples near {edge * 1e6:g} us")
            final = window[-1][1]
            axis.plot([(t - edge) * 1e6 for t, _ in window], [(i - final) / 12.5e-9 for _, i in window],
                      color=COLOURS[corner], label=corner, linewidth=0.9)
        axis.axhspan(-0.5, 0.5, color="grey", alpha=0.15)
        axis.set_xlabel("time after the code edge (us)")
        axis.set_title(f"Code {title}")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error from the final current (LSB)")
    axes[0].legend()
    save(figure, out, "step8.png")


PLOTS = ("linearity", "compliance", "step", "noise", "load8", "step8", "linearity8", "temperature", "supply")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from named signoff runs.")
    parser.add_argument("--run", default="build/signoff/bectil", help="folder of the signoff run of signoff/bectil.toml")
    parser.add_argument("--temperature", default="build/signoff/datasheet-temp",
                        help="folder of the signoff sim run against temperature")
    parser.add_argument("--supply", default="build/signoff/datasheet-vdd",
                        help="folder of the signoff sim run against supply")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS, help="plots to draw")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    run = Path(args.run)
    try:
        drawers = {
            "linearity": lambda: linearity_plot(run, out),
            "compliance": lambda: compliance_plot(run, out),
            "step": lambda: step_plot(run, out),
            "noise": lambda: noise_plot(run, out),
            "load8": lambda: load8_plot(run, out),
            "step8": lambda: step8_plot(run, out),
            "linearity8": lambda: linearity8_plot(run, out),
            "temperature": lambda: sweep_plot(Path(args.temperature), "temp", "C", out, "temperature.png"),
            "supply": lambda: sweep_plot(Path(args.supply), "vdd", "V", out, "supply.png"),
        }
        for name in args.only:
            drawers[name]()
    except (PlotError, linearity.SweepError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
