#!/usr/bin/env python3
"""Model bench staircase against the linearity DC sweep."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bectil import linearity  # noqa: E402
import runtimes  # noqa: E402

SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)
SEED_FILES = ("header.spice", "run.sp")

# Both sweeps must agree within this many LSB at every code
TOLERANCE_LSB = 1e-3
NOMINAL_LSB = 50e-9


def seed_of(folder):
    for name in SEED_FILES:
        path = folder / name
        if path.is_file():
            match = SEED.search(path.read_text())
            if match:
                return int(match.group(1))
    raise SystemExit(f"error: no '.option seed=' line in {folder} ({' or '.join(SEED_FILES)})")


def samples(run, bench):
    """Return {seed: folder} of every sample folder of one bench's run."""
    folders = sorted((Path(run) / "spec" / bench).glob("tt_sample_*"))
    if not folders:
        raise SystemExit(f"error: {run}/spec/{bench} holds no tt_sample_* folder")
    seeds = {}
    for folder in folders:
        seed = seed_of(folder)
        if seed in seeds:
            raise SystemExit(f"error: seed {seed} appears twice in {run}/spec/{bench}")
        seeds[seed] = folder
    return seeds


def sweeps(run, bench):
    """Return {seed: Linearity} of every sample folder of one bench's run."""
    results = {}
    for seed, folder in samples(run, bench).items():
        try:
            results[seed] = linearity.extract(linearity.read_sweep(folder / "sweep.txt"))
        except linearity.SweepError as error:
            raise SystemExit(f"error: {error}") from None
        except ValueError as error:
            raise SystemExit(f"error: {folder / 'sweep.txt'}: {error}") from None
    return results


def differences(staircase, dc):
    """Figures of one seed from both sweeps, and their largest differences in LSB."""
    dnl = max(abs(staircase.dnl[code] - dc.dnl[code]) for code in dc.dnl)
    inl = max(abs(staircase.inl[code] - dc.inl[code]) for code in dc.inl)
    return {
        "dnl": (staircase.dnl_max_lsb, dc.dnl_max_lsb),
        "inl": (staircase.inl_max_lsb, dc.inl_max_lsb),
        "ifs": (staircase.currents[-1] * 1e6, dc.currents[-1] * 1e6),
        "code_dnl": dnl,
        "code_inl": inl,
        "ifs_lsb": abs(staircase.currents[-1] - dc.currents[-1]) / NOMINAL_LSB,
    }


def cpu_seconds(run, bench):
    times = runtimes.run_times(run)
    return sum(seconds for (name, _), seconds in times.items() if name == bench)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: sweep_agreement.py MODEL_RUN LINEARITY_RUN")
    model_run, linearity_run = argv

    # Pair the seeds of both runs
    staircases = sweeps(model_run, "model")
    dc_sweeps = sweeps(linearity_run, "linearity")
    if set(staircases) != set(dc_sweeps):
        only = sorted(set(staircases) ^ set(dc_sweeps))
        raise SystemExit(f"error: the runs hold different seeds, first unpaired {only[0]}")

    # Print each seed's figures from both sweeps
    print(f"{'seed':>4} {'DNL stair':>10} {'DNL DC':>10} {'INL stair':>10} {'INL DC':>10} "
          f"{'IFS stair':>10} {'IFS DC':>10} {'code DNL':>9} {'code INL':>9} {'IFS':>9}")
    print(f"{'':>4} {'LSB':>10} {'LSB':>10} {'LSB':>10} {'LSB':>10} {'uA':>10} {'uA':>10} "
          f"{'diff LSB':>9} {'diff LSB':>9} {'diff LSB':>9}")
    rows = {seed: differences(staircases[seed], dc_sweeps[seed]) for seed in sorted(dc_sweeps)}
    for seed, row in rows.items():
        print(f"{seed:>4} {row['dnl'][0]:>10.6f} {row['dnl'][1]:>10.6f} {row['inl'][0]:>10.6f} "
              f"{row['inl'][1]:>10.6f} {row['ifs'][0]:>10.6f} {row['ifs'][1]:>10.6f} "
              f"{row['code_dnl']:>9.2e} {row['code_inl']:>9.2e} {row['ifs_lsb']:>9.2e}")

    # Name the largest differences
    failed = False
    for name, key in (("DNL of any code", "code_dnl"), ("INL of any code", "code_inl"),
                      ("code-63 current", "ifs_lsb")):
        seed = max(rows, key=lambda seed: rows[seed][key])
        value = rows[seed][key]
        print(f"largest difference, {name}: {value:.2e} LSB at seed {seed}")
        failed |= value > TOLERANCE_LSB
    for name, key in (("dnl_max_lsb", "dnl"), ("inl_max_lsb", "inl")):
        seed = max(rows, key=lambda seed: abs(rows[seed][key][0] - rows[seed][key][1]))
        print(f"largest difference, {name}: {abs(rows[seed][key][0] - rows[seed][key][1]):.2e} LSB at seed {seed}")

    # Print the CPU time of both runs
    model_cpu, linearity_cpu = cpu_seconds(model_run, "model"), cpu_seconds(linearity_run, "linearity")
    print(f"CPU time: model {model_cpu:.1f} s, linearity {linearity_cpu:.1f} s, {len(rows)} seeds each")
    if failed:
        print(f"error: the sweeps differ by more than {TOLERANCE_LSB:g} LSB")
        return 1
    print(f"the sweeps agree within {TOLERANCE_LSB:g} LSB at every code of {len(rows)} seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
