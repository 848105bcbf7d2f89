"""Decks of the command benches"""

import os
import re
import sys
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


def top_level(netlist, source, target):
    """Copy a top level without the includes of blocks that the cell netlist defines.
    Other includes are kept with their full path, so the copy works from the run folder.
    A top level that the cell netlist defines itself (a drawn macro) is left out whole."""
    defined = {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
               if (match := SUBCKT.match(line))}
    lines = Path(source).read_text().splitlines()
    own = {match.group(1).lower() for line in lines if (match := SUBCKT.match(line))}
    if own and own <= defined:
        Path(target).write_text(f"* {', '.join(sorted(own))} taken from {netlist}\n")
        return
    kept = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).stem.lower() in defined:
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
