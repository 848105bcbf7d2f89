#!/usr/bin/env bash
# serial_load OpenROAD flow
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
base=ihp-sg13g2/serial_load/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
rm -rf objects logs reports results

# Run the stock flow from RTL to the final layout
echo "running the flow in $work" >&2
start=$SECONDS
if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 2>&1 | tee flow.log \
        | { grep --line-buffered -E '^Running ' || true; } >&2; then
    tail -n 40 flow.log >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow done in $((SECONDS - start)) s" >&2

for file in results/$base/6_final.odb results/$base/6_final.sdc results/$base/6_final.spef \
        results/$base/6_final.v results/$base/6_final.def logs/$base/6_report.json logs/$base/5_2_route.json; do
    if [ ! -s "$file" ]; then
        echo "error: $file is missing" >&2
        exit 1
    fi
done

# Time the slow corner for setup and the fast one for hold
cat > slack.tcl <<TCL
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db results/$base/6_final.odb
read_sdc results/$base/6_final.sdc
read_spef results/$base/6_final.spef
set_propagated_clock [all_clocks]
sta::redirect_file_begin check_setup.rpt
check_setup -verbose
sta::redirect_file_end
report_checks -corner slow -path_delay max -format full_clock_expanded -group_path_count 3
report_checks -corner fast -path_delay min -format full_clock_expanded -group_path_count 3
puts "slow setup slack: [sta::worst_slack -corner slow -max]"
puts "fast hold slack: [sta::worst_slack -corner fast -min]"
source $root/flow/port_timing.tcl
TCL
echo "timing the final layout" >&2
if ! openroad -no_init -no_splash -exit slack.tcl > slack.log 2>&1; then
    tail -n 20 slack.log >&2
    echo "error: the timing run failed" >&2
    exit 1
fi

# Refuse unclocked or unconstrained pins
if grep -q '[^[:space:]]' check_setup.rpt; then
    cat check_setup.rpt >&2
    echo "error: check_setup found problems" >&2
    exit 1
fi

# Collect the figures
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
setup=$(sed -nE "s/^slow setup slack: ($number)$/\1/p" slack.log)
hold=$(sed -nE "s/^fast hold slack: ($number)$/\1/p" slack.log)
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "logs/$base/5_2_route.json")
if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$violations" ]; then
    echo "error: a figure is missing from slack.log or 5_2_route.json" >&2
    exit 1
fi

# Show the two worst paths and the eleven port checks
grep -E '^(slow setup path:|fast hold path:|port check )' slack.log >&2
if [ "$(grep -cE '^(slow setup path:|fast hold path:|port check )' slack.log)" -ne 13 ]; then
    echo "error: a path line is missing from slack.log" >&2
    exit 1
fi

# Report the die from the final DEF
python3 - "results/$base/6_final.def" >&2 <<'PY'
import re, sys
text = open(sys.argv[1]).read()
unit = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.M)
if not unit or not area:
    sys.exit("error: no DIEAREA or UNITS line in " + sys.argv[1])
x0, y0, x1, y1 = (int(value) / int(unit.group(1)) for value in area.groups())
print(f"die {x1 - x0:g} um by {y1 - y0:g} um")
PY

# Run the logic bench on the routed netlist
echo "running the logic bench on the routed netlist" >&2
gate=$(cd "$root" && SIGNOFF_DIR="$work/gate" bash tb/run.sh logic_tb failures \
    "$work/results/$base/6_final.v") || { echo "error: the gate-level bench failed" >&2; exit 1; }
gate_failures=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' <<< "$gate")
if [ -z "$gate_failures" ]; then
    echo "error: no failures line from the gate-level bench" >&2
    exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "gate_failures = $gate_failures"
