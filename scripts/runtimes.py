#!/usr/bin/env python3
"""Bench run times of a sign-off run."""
import re
import sys
from collections import defaultdict
from pathlib import Path


def run_times(build):
    """Return {(bench, run): seconds} from each run folder's deck and log times."""
    spec = Path(build) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"error: {spec} does not exist; run signoff first")
    times = {}
    # Time a deck from its deck file and a command bench from its command line file,
    # each written as the run starts
    logs = [(log, "run.sp") for log in spec.glob("*/**/run.log")]
    logs += [(log, "command.log.cmd") for log in spec.glob("*/**/command.log")]
    for log, first in sorted(logs):
        start_file = log.with_name(first)
        folder = log.parent.relative_to(spec)
        bench, run = folder.parts[0], "/".join(folder.parts[1:])
        if not start_file.exists():
            raise SystemExit(f"error: {start_file} is missing")
        times[(bench, run)] = max(0.0, log.stat().st_mtime - start_file.stat().st_mtime)
    if not times:
        raise SystemExit(f"error: no run.log under {spec}")
    return times


def main(argv):
    build = argv[1] if len(argv) > 1 else "build/signoff/bectil"
    times = run_times(build)

    # group runs by bench and corner, samples together
    groups = defaultdict(list)
    for (bench, run), seconds in times.items():
        corner = re.sub(r"_sample_\d+$", "", run.split("/")[0])
        groups[(bench, corner)].append(seconds)

    print(f"{'bench':<12} {'corner':<22} {'runs':>4} {'total s':>8} {'longest s':>9}")
    for (bench, corner), values in sorted(groups.items()):
        print(f"{bench:<12} {corner:<22} {len(values):>4} {sum(values):>8.1f} {max(values):>9.1f}")
    print(f"{'all':<12} {'':<22} {len(times):>4} {sum(times.values()):>8.1f}")


if __name__ == "__main__":
    main(sys.argv)
