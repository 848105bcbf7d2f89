"""Bectil 8-bit segment decoder levels"""

import os
import sys
from pathlib import Path

from bectil import decks

# Code schedule of benches/decoder8.sp in ns: code 15 at the operating
# point, then codes 0 to 15, one edge every period
START = 10
PERIOD = 40
CODES = list(range(16))
SAMPLE_AFTER = 20
SEGMENTS = 15
MARGIN = 0.1

BenchError = decks.DeckError


def expected(code):
    """Segment k is on from code 16 (k + 1), so from MSB code k + 1."""
    return [int(code > segment) for segment in range(SEGMENTS)]


def sample_times():
    return [(START + slot * PERIOD + SAMPLE_AFTER) * 1e-9 for slot in range(len(CODES))]


def wrong_levels(columns, vdd):
    """Count the segment outputs off their rail by more than MARGIN of VDD at each sample.
    The inputs must hold the scheduled code at each sample, or the deck and this schedule disagree."""
    wrong = []
    for code, time in zip(CODES, sample_times()):
        for bit in range(4):
            level = decks.value_at(columns, f"v(d{bit + 4})", time) / vdd
            high = (code >> bit) & 1
            if abs(level - high) > MARGIN:
                raise BenchError(f"D{bit + 4} is at {level:.2f} VDD at {time * 1e9:g} ns, "
                                 f"where the schedule has code {code}")
        for segment, high in enumerate(expected(code)):
            level = decks.value_at(columns, f"v(t{segment})", time) / vdd
            if abs(level - high) > MARGIN:
                wrong.append((code, segment, level))
    return wrong


def main():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not os.environ.get("SIGNOFF_DIR") or not vdd > 0:
            raise BenchError("SIGNOFF_DIR or SIGNOFF_VDD not set, run this through signoff")
        columns = decks.read_raw(folder / "decoder8.raw")
        wrong = wrong_levels(columns, vdd)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for code, segment, level in wrong:
        print(f"code {code}: T{segment} at {level:.2f} VDD, expected {'high' if expected(code)[segment] else 'low'}",
              file=sys.stderr)
    print(f"checked {len(CODES)} codes of {SEGMENTS} segment lines, {SAMPLE_AFTER} ns after each edge",
          file=sys.stderr)
    print(f"wrong_levels = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
