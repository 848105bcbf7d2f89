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
    Other includes are kept with their full path, so the copy works from the run folder."""
    defined = {match.group(1).lower() for line in Path(netlist).read_text().splitlines()
               if (match := SUBCKT.match(line))}
    kept = []
    for line in Path(source).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and Path(match.group(1)).stem.lower() in defined:
            continue
        if match:
            block = Path(source).parent / match.group(1)
            if not block.exists():
                raise DeckError(f"{source} includes {match.group(1)}, which does not exist")
            print(f"note: {block.stem} is not a listed cell, taken from {block}", file=sys.stderr)
            line = f".include {block}"
        kept.append(line)
    Path(target).write_text("\n".join(kept) + "\n")
