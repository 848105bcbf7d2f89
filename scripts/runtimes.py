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
    for log in sorted(spec.glob("*/**/run.log")):
        deck = log.with_name("run.sp")
        folder = log.parent.relative_to(spec)
        bench, run = folder.parts[0], "/".join(folder.parts[1:])
        start = deck.stat().st_mtime if deck.exists() else None
        if start is None:
            raise SystemExit(f"error: {deck} is missing")
        times[(bench, run)] = max(0.0, log.stat().st_mtime - start)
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
