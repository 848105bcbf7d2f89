#!/usr/bin/env bash
# dac6 test chip
set -euo pipefail

root=$(pwd)
here=$root/flow/testchip
macro=${MACRO_DIR:-$root/build/layout}
views=$root/build/views
work=${SIGNOFF_DIR:-build/testchip}
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}

fail() {
    echo "error: $*" >&2
    exit 1
}

# Check the macro's views
# The layout and abstract come from the macro's own build, which a layout
# fault rewrites. The Liberty and the black box come from make views.
for file in "$macro/dac6.gds" "$macro/dac6.lef" "$views/dac6.v" \
        "$views/dac6_tt.lib" "$views/dac6_ss_cold.lib" "$views/dac6_ff_hot.lib"; do
    [ -s "$file" ] || fail "$file is missing, run make views"
done
for tool in make openroad "$python_exe"; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME is not set or has no Makefile"

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
rm -rf objects logs reports results
base=ihp-sg13g2/testchip/base
results=results/$base
logs=logs/$base

# Run the stock flow to the merged GDS
echo "running the test chip's flow in $work" >&2
start=$SECONDS
if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
        MACRO_DIR="$macro" VIEWS_DIR="$views" WORK_HOME="$work" NUM_CORES=2 finish 2>&1 \
        | tee flow.log | { grep --line-buffered -E '^Running |testchip:' || true; } >&2; then
    tail -n 40 flow.log >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "flow done in $((SECONDS - start)) s" >&2
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "$file is missing"
done
[ -f "reports/$base/drt_antennas.log" ] || fail "check_antennas wrote no report"

# Read the route violations and the antenna check
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no route violation count in $logs/5_2_route.json"
antenna=$(sed -nE 's/.*\[INFO ANT-0002\] Found ([0-9]+) net violations\./\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna" ] || fail "no check_antennas result in $logs/5_2_route.log"

# Check the supplies and the analog nets on the final database
echo "checking the final database" >&2
if ! RESULTS_DIR="$work/$results" PINS_FILE="$work/pins.txt" \
        openroad -no_init -no_splash -exit "$here/report.tcl" > report.log 2>&1; then
    tail -n 20 report.log >&2
    fail "report.tcl failed, see $work/report.log"
fi
grep -q '^testchip: error' report.log && { cat report.log >&2; fail "report.tcl found an error"; }
unconnected=0
for net in VDD VSS; do
    if grep -q "^testchip: check_power_grid $net passed" report.log; then
        continue
    fi
    grep -q "^testchip: check_power_grid $net failed" report.log \
        || fail "no check_power_grid result for $net in report.log"
    # A failed net must name the macro's pin and nothing else
    offgrid=$(grep -E "PSM-0039\] Unconnected instance [^ ]+/$net at" report.log || true)
    [ -n "$offgrid" ] || { grep PSM report.log >&2; fail "check_power_grid failed on $net without naming a pin"; }
    if grep -v " dac/$net at" <<< "$offgrid" | grep -q .; then
        echo "$offgrid" >&2
        fail "check_power_grid left cells other than the macro off $net"
    fi
    unconnected=$((unconnected + 1))
done
cells=$(sed -nE 's/^testchip: analog_net_cells ([0-9]+)$/\1/p' report.log)
[ -n "$cells" ] || fail "no analog net cell count in report.log"

# Check the macro's pins and overlaps in the merged GDS
echo "checking the merged GDS" >&2
"$python_exe" "$here/merged.py" "$results/6_final.gds" --pins pins.txt > merged.log 2>&1 \
    || { cat merged.log >&2; fail "the merged GDS check failed"; }
pins=$(sed -nE 's/^pins_unmet = ([0-9]+)$/\1/p' merged.log)
overlap=$(sed -nE 's/^overlap_um2 = ([0-9.]+)$/\1/p' merged.log)
[ -n "$pins" ] && [ -n "$overlap" ] || fail "no pin or overlap figure in merged.log"

# Count the warnings from reading the macro's Liberty and Verilog
# They name the cell or one of its files, or are OpenROAD's note of a LEF
# master with no Liberty cell. A folder named dac6 in a path is no warning.
grep -q 'read_liberty.*dac6_ss_cold\.lib' "$logs/2_1_floorplan.log" \
    || fail "the flow did not read dac6_ss_cold.lib"
grep -q 'read_liberty.*dac6_ff_hot\.lib' "$logs/2_1_floorplan.log" \
    || fail "the flow did not read dac6_ff_hot.lib"
grep -q 'Liberty frontend: .*dac6_tt\.lib' "$logs/1_1_yosys_canonicalize.log" \
    || fail "synthesis did not read dac6_tt.lib"
named='(^|[^/[:alnum:]_])dac6([^/[:alnum:]_]|$)|dac6(_tt|_ss_cold|_ff_hot)?\.(lib|v|lef|gds)|ORD-2011'
warnings=$( { grep -hiE 'warn' "$logs"/*.log | grep -E "$named" || true; } | tee view_warnings.log | wc -l)

# Compare the macro's ports in the netlist, the abstract and the black box
netlist=${SIGNOFF_NETLIST:-$views/dac6.cdl}
[ -s "$netlist" ] || fail "the netlist $netlist is missing"
netlist_ports=$(awk 'tolower($1) == ".subckt" && $2 == "dac6" { take = 1; for (i = 3; i <= NF; i++) print $i; next }
    take && /^\+/ { for (i = 2; i <= NF; i++) print $i; next } { take = 0 }' "$netlist" | sort | tr '\n' ' ')
abstract_ports=$(awk '{ print $1 }' pins.txt | sort -u | tr '\n' ' ')
verilog_ports=$(grep -oE '^\s*(input|output|inout)\s+\w+' "$views/dac6.v" | awk '{ print $2 }' | sort | tr '\n' ' ')
echo "ports of dac6 in $netlist: $netlist_ports" >&2
[ -n "$netlist_ports" ] || fail "$netlist has no subcircuit dac6"
[ "$netlist_ports" = "$abstract_ports" ] || fail "the abstract's pins ($abstract_ports) differ from the netlist's"
[ "$netlist_ports" = "$verilog_ports" ] || fail "the black box's ports ($verilog_ports) differ from the netlist's"

# Report
sed -n 's/^/  /p' merged.log >&2
echo "antenna net violations: $antenna" >&2
echo "route_violations = $violations"
echo "macro_supply_unconnected = $unconnected"
echo "macro_pins_unmet = $pins"
echo "macro_overlap_um2 = $overlap"
echo "analog_net_cells = $cells"
echo "view_warnings = $warnings"
echo "antenna_violations = $antenna"
