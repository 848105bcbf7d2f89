#!/usr/bin/env bash
# Icarus testbench run
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: tb/run.sh TESTBENCH FIGURE" >&2
    exit 2
fi
bench=$1
name=$2
root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cd "$work"

# Compile the RTL and testbench
echo "compiling $bench" >&2
iverilog -g2012 -Wall -s "$bench" -o "$bench.vvp" \
    "$root/rtl/serial_load.sv" "$root/rtl/thermometer.sv" "$root/rtl/dac8_logic.sv" \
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
