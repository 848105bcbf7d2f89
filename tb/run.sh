#!/usr/bin/env bash
# Icarus testbench run
set -euo pipefail

if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: tb/run.sh TESTBENCH FIGURE [NETLIST]" >&2
    exit 2
fi
bench=$1
name=$2
root=$(pwd)
sources=("$root/rtl/serial_load.sv")
flags=(-Wall)

# Take a gate-level netlist with the kit's cell models in place of the RTL.
# The models draw warnings on every cell, so -Wall is left out for them.
if [ $# -eq 3 ]; then
    netlist=$(realpath -e "$3" 2>/dev/null) || { echo "error: no netlist $3" >&2; exit 1; }
    if ! grep -q '^module serial_load' "$netlist"; then
        echo "error: $netlist holds no module serial_load" >&2
        exit 1
    fi
    models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    sources=("$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v" "$netlist")
    flags=()
fi
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cd "$work"

# Compile the design and testbench
echo "compiling $bench" >&2
iverilog -g2012 "${flags[@]}" -s "$bench" -o "$bench.vvp" "${sources[@]}" \
    "$root/tb/$bench.sv" 2> compile.log || { cat compile.log >&2; echo "error: compile failed" >&2; exit 1; }

# Simulate, with progress on stderr so that only the figure reaches stdout
echo "simulating $bench" >&2
if ! vvp -n "$bench.vvp" > sim.log 2>&1; then
    cat sim.log >&2
    echo "error: simulation failed" >&2
    exit 1
fi
grep -v "^$name = " sim.log >&2 || true

# Report only a finished run
if ! grep -qx 'testbench complete' sim.log; then
    echo "error: $bench did not reach its end" >&2
    exit 1
fi
figure=$(grep -E "^$name = [0-9]+\$" sim.log || true)
if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
    echo "error: no single $name line in sim.log" >&2
    exit 1
fi
echo "$figure"
