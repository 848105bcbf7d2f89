#!/usr/bin/env bash
# Reset testbench run
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
cd "$work"

# Compile the RTL and testbench
echo "compiling logic_reset_tb" >&2
iverilog -g2012 -Wall -s logic_reset_tb -o logic_reset_tb.vvp \
    "$root/rtl/serial_load.sv" "$root/rtl/thermometer.sv" "$root/rtl/dac8_logic.sv" \
    "$root/tb/logic_reset_tb.sv" 2> compile.log || { cat compile.log >&2; echo "error: compile failed" >&2; exit 1; }

# Simulate, with progress on stderr so that only the figure reaches stdout
echo "simulating logic_reset_tb" >&2
if ! vvp -n logic_reset_tb.vvp > sim.log 2>&1; then
    cat sim.log >&2
    echo "error: simulation failed" >&2
    exit 1
fi
grep -v '^unknown_outputs = ' sim.log >&2 || true

# Report only a finished run
if ! grep -qx 'testbench complete' sim.log; then
    echo "error: logic_reset_tb did not reach its end" >&2
    exit 1
fi
figure=$(grep -E '^unknown_outputs = [0-9]+$' sim.log || true)
if [ "$(printf '%s\n' "$figure" | grep -c .)" -ne 1 ]; then
    echo "error: no single unknown_outputs line in sim.log" >&2
    exit 1
fi
echo "$figure"
