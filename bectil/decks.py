"""Decks of the command benches"""

import math
import os
import re
import sys
from bisect import bisect_left
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class DeckError(RuntimeError):
    pass


def environment():
    """Run folder, corner header and cell netlist that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"{', '.join(missing)} not set, run this through signoff")
    return [Path(os.environ[name]) for name in names]


def defined(netlist):
    """Names of the subcircuits that a cell netlist defines, in lower case."""
    return {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
            if (match := SUBCKT.match(line))}


def top_level(netlist, source, target):
    """Copy a top level without the includes of blocks that the cell netlist defines.
    Other includes are kept with their full path, so the copy works from the run folder.
    A top level that the cell netlist defines itself (a drawn macro) is left out whole."""
    cells = defined(netlist)
    lines = Path(source).read_text().splitlines()
    own = {match.group(1).lower() for line in lines if (match := SUBCKT.match(line))}
    if own and own <= cells:
        Path(target).write_text(f"* {', '.join(sorted(own))} taken from {netlist}\n")
        return
    kept = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).stem.lower() in cells:
            continue
        if match:
            block = Path(source).parent / match.group(1)
            if not block.exists():
                raise DeckError(f"{source} includes {match.group(1)}, which does not exist")
            if any(INCLUDE.match(inner) for inner in block.read_text().splitlines()):
                # Copy a level that includes blocks of its own beside the target, filtered alike
                nested = Path(target).parent / block.name
                if nested.resolve() == Path(source).resolve():
                    raise DeckError(f"{source} includes itself")
                top_level(netlist, block, nested)
                line = f".include {nested}"
            else:
                print(f"note: {block.stem} is not a listed cell, taken from {block}", file=sys.stderr)
                line = f".include {block}"
        kept.append(line)
    Path(target).write_text("\n".join(kept) + "\n")


def write_spiceinit(folder):
    """ngspice start-up for a run folder: one thread and the kit's compiled models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = [osdi / name for name in ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi")]
    for path in models:
        if not path.exists():
            raise DeckError(f"{path} not found, check PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi '{path}'" for path in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_log(text, log):
    """Refuse a run whose output reports an error. A co-simulation count warning counts
    as one, because ngspice carries on after it."""
    for line in text.splitlines():
        lowered = line.lower().strip()
        if (lowered.startswith("error") or "simulation interrupted" in lowered
                or "timestep too small" in lowered or "mismatched" in lowered
                or "aborted" in lowered):
            raise DeckError(f"ngspice: {line.strip()}, see {log}")


def read_raw(path):
    """Read an ASCII raw file into a dict of lists by lower-case vector name."""
    if not path.exists():
        raise DeckError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split()[1].lower() for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise DeckError(f"{path} has no readable header") from None

    words = " ".join(lines[values_at:]).split()
    if not words or len(words) % (count + 1):
        raise DeckError(f"{path} holds {len(words)} numbers, not a whole number of points")
    columns = {name: [] for name in names}
    for start in range(0, len(words), count + 1):
        for index, name in enumerate(names):
            try:
                value = float(words[start + 1 + index])
            except ValueError:
                raise DeckError(f"{path}: {name} holds {words[start + 1 + index]!r}, not a number") from None
            if not math.isfinite(value):
                raise DeckError(f"{path}: {name} is not finite")
            columns[name].append(value)
    return columns


def value_at(columns, name, time):
    # ngspice writes a saved device parameter as a current, i(@...)
    times = columns["time"]
    values = columns.get(name, columns.get(f"i({name})"))
    if values is None:
        raise DeckError(f"the raw file has no vector {name}")
    if not times[0] <= time <= times[-1]:
        raise DeckError(f"{name} not sampled at {time:g} s, the run covers {times[0]:g} to {times[-1]:g} s")
    index = bisect_left(times, time)
    if times[index] == time:
        return values[index]
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])
