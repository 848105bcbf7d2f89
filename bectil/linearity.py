"""Static DAC linearity"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path


class SweepError(ValueError):
    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        self.message = message
        where = self.path if line is None else f"{self.path}:{line}"
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Linearity:
    currents: list
    lsb: float
    dnl: dict
    inl: dict
    dnl_worst_code: int
    inl_worst_code: int
    monotonic: bool

    @property
    def dnl_max_lsb(self):
        return abs(self.dnl[self.dnl_worst_code])

    @property
    def inl_max_lsb(self):
        return abs(self.inl[self.inl_worst_code])


def parse_number(text, what, path, line):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(path, line, f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(path, line, f"{what} {text!r} is not finite")
    return value


def read_sweep(path, bits=6):
    """Return the currents of a sweep file, indexed by code."""
    if bits < 1:
        raise ValueError(f"a DAC needs at least 1 bit, not {bits}")
    codes = 2**bits
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise SweepError(path, None, f"cannot read sweep ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SweepError(path, None, "not a text file") from None

    # Parse the data lines
    currents = {}
    for number, text in enumerate(lines, start=1):
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2:
            raise SweepError(path, number, f"expected code and current, found {len(fields)} fields")
        code = parse_number(fields[0], "code", path, number)
        current = parse_number(fields[1], "current", path, number)
        if code != int(code):
            raise SweepError(path, number, f"code {fields[0]} is not an integer")
        code = int(code)
        if not 0 <= code < codes:
            raise SweepError(path, number, f"code {code} is outside 0 to {codes - 1}")
        if code in currents:
            raise SweepError(path, number, f"code {code} appears twice")
        currents[code] = current

    # Check every code is present
    end = max(len(lines), 1)
    if not currents:
        raise SweepError(path, end, "no data lines")
    missing = [code for code in range(codes) if code not in currents]
    if missing:
        raise SweepError(path, end, f"sweep ends with {len(missing)} code(s) missing, first {missing[0]}")
    return [currents[code] for code in range(codes)]


def worst(values):
    # Compare magnitudes rounded to 1e-9 LSB, so float noise cannot split a tie between
    # equal errors of opposite sign. The lowest code then wins.
    return min(values, key=lambda code: (-round(abs(values[code]), 9), code))


def endpoint_lsb(currents):
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise ValueError(f"endpoint LSB is {lsb:.6g} A, the DAC is dead or inverted")
    return lsb


def extract(currents):
    """Endpoint DNL and INL of a full code sweep."""
    i = currents
    codes = len(i)
    lsb = endpoint_lsb(i)
    dnl = {k: (i[k] - i[k - 1]) / lsb - 1 for k in range(1, codes)}
    inl = {k: (i[k] - i[0]) / lsb - k for k in range(codes)}
    monotonic = all(i[k] >= i[k - 1] for k in range(1, codes))
    return Linearity(list(i), lsb, dnl, inl, worst(dnl), worst(inl), monotonic)


def bit_weights(currents):
    """Weight of every bit in endpoint LSB, from the major codes."""
    i = currents
    lsb = endpoint_lsb(i)
    bits = (len(i) - 1).bit_length()
    return [(i[2**k] - i[0]) / lsb for k in range(bits)]


def figures(result, prefix=""):
    values = {
        "dnl_max_lsb": result.dnl_max_lsb,
        "inl_max_lsb": result.inl_max_lsb,
        "ifs_ua": result.currents[-1] * 1e6,
        "i_code0_na": result.currents[0] * 1e9,
        "dnl_worst_code": result.dnl_worst_code,
        "inl_worst_code": result.inl_worst_code,
        "monotonic": int(result.monotonic),
    }
    return {prefix + name: value for name, value in values.items()}


def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bectil.linearity", description="Endpoint INL and DNL of a DAC code sweep.")
    parser.add_argument("file", nargs="?", help="sweep file (default: sweep.txt in $SIGNOFF_DIR)")
    parser.add_argument("--bits", type=int, default=6, help="DAC resolution (default: 6)")
    parser.add_argument("--prefix", default="", help="text put in front of every figure name")
    args = parser.parse_args(argv)

    # Find the sweep
    if args.file:
        path = Path(args.file)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "sweep.txt"
    else:
        print("linearity: error: no sweep file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Extract before printing anything
    print(f"reading {path}", file=sys.stderr)
    try:
        result = extract(read_sweep(path, args.bits))
    except SweepError as error:
        print(f"linearity: error: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"linearity: error: {path}: {error}", file=sys.stderr)
        return 1
    print(f"{len(result.currents)} codes, endpoint LSB {result.lsb * 1e9:.4g} nA", file=sys.stderr)

    # Print the figures
    for name, value in figures(result, args.prefix).items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
