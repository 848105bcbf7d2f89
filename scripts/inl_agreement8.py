#!/usr/bin/env python3
"""8-bit model INL against the transistor staircase."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sweep_agreement import samples  # noqa: E402

CODES = 256

# The 6-bit model_agreement row's limit, which the 8-bit figures are set beside
AGREEMENT_LSB = 0.15


def read_table(path, columns):
    """Rows of a table written by bectil.model_bench, as {code: [values]}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"error: cannot read {path} ({error.strerror})") from None
    rows = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SystemExit(f"error: {path}:{number}: not a number row") from None
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise SystemExit(f"error: {path}:{number}: expected {columns} finite numbers")
        code = int(values[0])
        if code != values[0] or not 0 <= code < CODES or code in rows:
            raise SystemExit(f"error: {path}:{number}: code {fields[0]} is not a new one of the {CODES} codes")
        rows[code] = values[1:]
    if len(rows) != CODES:
        raise SystemExit(f"error: {path} holds {len(rows)} of {CODES} codes")
    return rows


def runs(run, bench, table, columns):
    """Return {seed: {code: [values]}} of every sample folder of one bench's run."""
    return {seed: read_table(folder / table, columns) for seed, folder in samples(run, bench).items()}


def compare(model8, sweep):
    """Worst INL and DNL of both, and the model's largest per-code INL error, of one seed."""
    model_inl = {code: row[1] for code, row in model8.items()}
    sweep_inl = {code: row[2] for code, row in sweep.items()}
    model_dnl = {code: model_inl[code] - model_inl[code - 1] for code in range(1, CODES)}
    sweep_dnl = {code: sweep_inl[code] - sweep_inl[code - 1] for code in range(1, CODES)}
    errors = {code: model_inl[code] - sweep_inl[code] for code in range(CODES)}
    worst = max(errors, key=lambda code: (abs(errors[code]), -code))
    return {
        "model_inl": max(abs(value) for value in model_inl.values()),
        "sweep_inl": max(abs(value) for value in sweep_inl.values()),
        "model_dnl": max(abs(value) for value in model_dnl.values()),
        "sweep_dnl": max(abs(value) for value in sweep_dnl.values()),
        "error": abs(errors[worst]),
        "code": worst,
    }


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: inl_agreement8.py MODEL8_RUN LINEARITY8_RUN")
    model_run, sweep_run = argv

    # Pair the seeds of both runs
    print(f"reading {model_run} and {sweep_run}", flush=True)
    models = runs(model_run, "model8", "model_inl.txt", 3)
    sweeps = runs(sweep_run, "linearity8", "inl.txt", 5)
    if set(models) != set(sweeps):
        only = sorted(set(models) ^ set(sweeps))
        raise SystemExit(f"error: the runs hold different seeds, first unpaired {only[0]}")

    # Print each seed's figures from both
    print(f"{'seed':>4} {'DNL model8':>10} {'DNL stair':>10} {'INL model8':>10} {'INL stair':>10} "
          f"{'INL error':>10} {'at code':>7}")
    rows = {seed: compare(models[seed], sweeps[seed]) for seed in sorted(sweeps)}
    for seed, row in rows.items():
        print(f"{seed:>4} {row['model_dnl']:>10.5f} {row['sweep_dnl']:>10.5f} {row['model_inl']:>10.5f} "
              f"{row['sweep_inl']:>10.5f} {row['error']:>10.5f} {row['code']:>7}")

    # Name the largest error beside the 6-bit row's limit
    seed = max(rows, key=lambda seed: rows[seed]["error"])
    error = rows[seed]["error"]
    print(f"largest per-code INL error of model8: {error:.5f} LSB at code {rows[seed]['code']} of seed {seed}, "
          f"{len(rows)} seeds")
    if error > AGREEMENT_LSB:
        print(f"error: above the {AGREEMENT_LSB} LSB of the 6-bit model agreement")
        return 1
    print(f"within the {AGREEMENT_LSB} LSB of the 6-bit model agreement")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
