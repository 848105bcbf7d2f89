#!/usr/bin/env python3
"""Typical-corner figures of the whole DAC."""
import argparse
import fnmatch
import re
import subprocess
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b")


def pending_keys(path):
    """Keys of the pending list, one a line, the reason after them."""
    if not Path(path).is_file():
        raise SystemExit(f"error: {path} is missing")
    keys = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def on_pending(config, row, keys):
    item = f"{config}:spec:{row}"
    return any(fnmatch.fnmatchcase(item, key) for key in keys)


def main(argv):
    parser = argparse.ArgumentParser(prog="results.py", description="Typical-corner rows of some benches.")
    parser.add_argument("config")
    parser.add_argument("pending")
    parser.add_argument("benches", nargs="+", metavar="bench")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations at once (default: 3)")
    args = parser.parse_args(argv)
    config_path, pending_path, benches = args.config, args.pending, args.benches
    config = Path(config_path).stem
    keys = pending_keys(pending_path)
    unmet, failed = [], []

    # Run each bench at tt and read its rows
    for bench in benches:
        print(f"== {bench} at tt", flush=True)
        process = subprocess.run(["signoff", "sim", config_path, bench, "--corner", "tt", "-j", str(args.jobs)],
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        print(process.stdout, end="", flush=True)
        rows = [match.groups() for match in map(ROW.match, process.stdout.splitlines()) if match]
        misses = [(row, state) for row, state in rows if state != "met"]
        unmet += [(bench, row, state) for row, state in misses]
        if process.returncode != 0 and not misses:
            failed.append(f"{bench}: signoff sim exited {process.returncode} with no missed row")
        if not rows:
            failed.append(f"{bench}: signoff sim printed no row")

    # Name every miss and whether the pending list holds it
    print("== rows not met at tt")
    for bench, row, state in unmet:
        listed = on_pending(config, row, keys)
        print(f"{row} ({bench}): {state}, {'on' if listed else 'NOT on'} {pending_path}")
        if not listed:
            failed.append(f"{row} is {state} and not on {pending_path}")
    if not unmet:
        print("none")
    for line in failed:
        print(f"error: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
