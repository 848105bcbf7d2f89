#!/usr/bin/env bash
# decoder8 hardened block
set -euo pipefail

root=$(pwd)
here=$root/flow/decoder8
work=build/decoder8
layout=build/layout/decoder8.gds
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell

fail() {
    echo "error: $*" >&2
    exit 1
}

# Check the tools and the kit's cell views
for tool in make openroad python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME is not set or has no Makefile"
for file in "$cells/cdl/sg13g2_stdcell.cdl" "$cells/spice/sg13g2_stdcell.spice"; do
    [ -s "$file" ] || fail "$file is missing, check PDK_ROOT"
done

mkdir -p "$work" "$(dirname "$layout")"
work=$(cd "$work" && pwd)
rm -rf "$work/flow" "$work/decoder8.cdl" "$work/decoder8.spice" "$root/$layout"
mkdir -p "$work/flow"
base=ihp-sg13g2/decoder8/base
results=$work/flow/results/$base
logs=$work/flow/logs/$base

# Run the stock flow from RTL to the final layout
echo "running the decoder8 flow in $work/flow" >&2
start=$SECONDS
if ! (cd "$work/flow" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
        WORK_HOME="$work/flow" NUM_CORES=2 2>&1) | tee "$work/flow.log" \
        | { grep --line-buffered -E '^Running ' || true; } >&2; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "flow done in $((SECONDS - start)) s" >&2
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.def" \
        "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "$file is missing"
done

# Refuse a layout with route violations
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json") || fail "no route violation count in $logs/5_2_route.json"
[ "$violations" -eq 0 ] || fail "$violations route violations, see $logs/5_2_route.log"

# Write the gate netlist
echo "writing the gate netlist" >&2
cat > "$work/cdl.tcl" <<TCL
read_db $results/6_final.odb
write_cdl -masters $cells/cdl/sg13g2_stdcell.cdl $work/decoder8.cdl
TCL
openroad -no_init -no_splash -exit "$work/cdl.tcl" > "$work/cdl.log" 2>&1 \
    || { tail -n 20 "$work/cdl.log" >&2; fail "write_cdl failed, see $work/cdl.log"; }
[ -s "$work/decoder8.cdl" ] || fail "write_cdl wrote no $work/decoder8.cdl"

# Join it with the kit's cell netlists in the macro's port order
python3 "$here/netlist.py" "$work/decoder8.cdl" "$cells/spice/sg13g2_stdcell.spice" \
    --macro "$root/circuits/dac8.spice" --out "$work/decoder8.spice" \
    || fail "no schematic written from $work/decoder8.cdl"

# Place the layout at the origin and check its pins
python3 "$here/place.py" "$results/6_final.gds" --out "$root/$layout" \
    || fail "no layout written from $results/6_final.gds"
echo "wrote $layout and $work/decoder8.spice" >&2
