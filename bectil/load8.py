"""Bectil 8-bit serial load bench"""

import os
import resource
import subprocess
import sys
from pathlib import Path

from bectil import decks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/load8.sp"
TOP = ROOT / "circuits/dac8_serial.spice"
SOURCES = ["rtl/serial_load.sv", "circuits/dac8_cosim.sv"]
DECODER = ROOT / "build/decoder8/decoder8.spice"

# Codes in load order, so that the 15 to 16 and 127 to 128 steps are seen
CODES = (0, 1, 2, 4, 8, 15, 16, 32, 64, 127, 128, 255)
BINARY_BITS = 4
SEGMENTS = 15

# Frame timing in ns
RESET_END = 100
FIRST_FRAME = 200
SLOT = 9000
CLOCK_PERIOD = 50
EDGE = 1
SAMPLE_BEFORE = 10
DRIFT_WINDOW = 1000


BenchError = decks.DeckError


def progress(message):
    print(message, file=sys.stderr, flush=True)


# Run folder

def write_deck(folder, header, netlist):
    text = DECK.read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    if "$SIGNOFF" in text:
        raise BenchError(f"{DECK} names a signoff path that the bench does not fill in")
    (folder / "load8.sp").write_text(text)


def add_decoder(folder, netlist):
    """Include the decoder's gate netlist where the cell netlist does not define the decoder."""
    if "decoder8" in decks.defined(netlist):
        return
    if not DECODER.exists():
        raise BenchError(f"{DECODER} is missing, run make decoder8")
    progress(f"note: decoder8 is not a listed cell, taken from {DECODER}")
    top = folder / TOP.name
    top.write_text(f".include {DECODER}\n" + top.read_text())


def compile_logic(folder):
    target = folder / "dac8_serial.vvp"
    command = ["iverilog", "-g2012", "-s", "dac8_cosim", "-o", str(target)] + [str(ROOT / name) for name in SOURCES]
    progress("compiling dac8_cosim")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode or not target.exists():
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")


# Stimulus

def frame_start(slot):
    return FIRST_FRAME + slot * SLOT


def sample_time(slot):
    return frame_start(slot + 1) - SAMPLE_BEFORE


def stop_time():
    return frame_start(len(CODES))


def pwl(name, node, start, changes):
    """A PWL source from 0 V or VDD that moves to each new level in one edge."""
    level = start
    points = [(0, level)]
    for time, new in sorted(changes):
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    text = " ".join(f"{time}n {'{vdd}' if high else '0'}" for time, high in points)
    lines, line = [], f"{name} {node} 0 pwl("
    for word in text.split(" "):
        if len(line) + len(word) > 90:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return lines


def stimulus():
    clock, data, select = [], [], []
    for slot, code in enumerate(CODES):
        start = frame_start(slot)
        select.append((start, 0))
        for index in range(8):
            bit = (code >> (7 - index)) & 1
            data.append((start + index * CLOCK_PERIOD, bit))
            clock.append((start + index * CLOCK_PERIOD + CLOCK_PERIOD // 2, 1))
            clock.append((start + (index + 1) * CLOCK_PERIOD, 0))
        end = start + 8 * CLOCK_PERIOD + CLOCK_PERIOD // 2
        select.append((end, 1))
        data.append((end, 0))

    lines = ["* serial frames, one every slot, MSB first"]
    lines += pwl("Vsclk", "sclk_source", 0, clock)
    lines += pwl("Vsdi", "sdi_source", 0, data)
    lines += pwl("Vcsn", "csn_source", 1, select)
    lines += pwl("Vrstn", "rstn_source", 0, [(RESET_END, 1)])

    lines += ["", "* transient and probes", f".tran 10n {stop_time()}n 0 100n"]
    probes = ["i(vsense)"]
    probes += [f"v(xdut.d{bit})" for bit in range(8)]
    probes += [f"v(xdut.xdac.t{segment})" for segment in range(SEGMENTS)]
    lines += [f".save {probe}" for probe in probes]
    return "\n".join(lines) + "\n"


# Simulation

def run_ngspice(folder):
    progress(f"running ngspice on {folder / 'load8.sp'}, {len(CODES)} codes, {stop_time() / 1000:g} us")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "load8.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = folder / "load8.log"
    log.write_text(result.stdout + result.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    progress(f"ngspice finished in {cpu:.1f} s of CPU, log in {log}")
    if result.returncode:
        raise BenchError(f"ngspice exited with {result.returncode}, see {log}")
    decks.check_log(result.stdout + result.stderr, log)
    return cpu


# Figures

def check_logic(columns, vdd):
    """Compare the code lines and the decoder's segment lines at each sample with the code that was loaded."""
    for slot, code in enumerate(CODES):
        time = sample_time(slot) * 1e-9
        expected = {f"v(xdut.d{bit})": (code >> bit) & 1 for bit in range(8)}
        expected.update({f"v(xdut.xdac.t{segment})": int((code >> BINARY_BITS) > segment)
                         for segment in range(SEGMENTS)})
        for name, high in expected.items():
            level = decks.value_at(columns, name, time) / vdd
            if not (level > 0.9 if high else level < 0.1):
                raise BenchError(f"code {code}: {name} is at {level:.2f} VDD, expected {'high' if high else 'low'}")


def figures(columns):
    currents = {}
    drift = {}
    for slot, code in enumerate(CODES):
        time = sample_time(slot) * 1e-9
        currents[code] = decks.value_at(columns, "i(vsense)", time)
        drift[code] = currents[code] - decks.value_at(columns, "i(vsense)", time - DRIFT_WINDOW * 1e-9)

    lsb = (currents[255] - currents[0]) / 255
    if not lsb > 0:
        raise BenchError(f"codes 0 and 255 give {currents[0]:g} and {currents[255]:g} A, no rising line")
    errors = {code: (current - currents[0]) / lsb - code for code, current in currents.items()}
    for code in CODES:
        progress(f"code {code:3d}: {currents[code] * 1e9:9.3f} nA, {errors[code]:+.4f} LSB off the line, "
                 f"{drift[code] / lsb:+.5f} LSB in the last {DRIFT_WINDOW / 1000:g} us")

    results = {
        "code_error_lsb": max(abs(error) for error in errors.values()),
        "ifs_ua": currents[255] * 1e6,
        "lsb_na": lsb * 1e9,
        "settle_drift_lsb": max(abs(value) for value in drift.values()) / lsb,
    }
    return results, currents


def main():
    try:
        folder, header, netlist = decks.environment()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise BenchError("SIGNOFF_VDD not set")
        folder.mkdir(parents=True, exist_ok=True)
        decks.write_spiceinit(folder)
        decks.top_level(netlist, TOP, folder / TOP.name)
        add_decoder(folder, netlist)
        write_deck(folder, header, netlist)
        (folder / "stimulus.sp").write_text(stimulus())
        compile_logic(folder)
        cpu = run_ngspice(folder)
        columns = decks.read_raw(folder / "load8.raw")
        check_logic(columns, vdd)
        results, currents = figures(columns)
        lines = ["# code current_a"] + [f"{code} {currents[code]:.10e}" for code in sorted(currents)]
        (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
