#!/bin/bash
# OpenROAD flow of the SAR logic
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sar_logic/base
reports=$work/reports/ihp-sg13g2/sar_logic/base
logs=$work/logs/ihp-sg13g2/sar_logic/base

# Check the flow, the kit and the tools
: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow folder}"
: "${PDK_ROOT:?set PDK_ROOT to the folder that holds ihp-sg13g2}"
test -f "$FLOW_HOME/Makefile" || { echo "run_flow: no OpenROAD flow in $FLOW_HOME"; exit 1; }
for tool in yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "run_flow: missing tool $tool"; exit 1; }
done

# Start from an empty work folder, so no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# Find the platform's KLayout DRC deck
deck=$("${flow[@]}" print-KLAYOUT_DRC_FILE | sed -n 's/^KLAYOUT_DRC_FILE: //p')
test -f "$deck" || { echo "run_flow: no KLayout DRC deck in the platform ('$deck')"; exit 1; }

steps() {
  echo "run_flow: synthesis to the final GDS"
  "${flow[@]}" finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"; echo "run_flow: the flow failed, see $work/flow.log"; return 1; }

  echo "run_flow: kit fill"
  klayout -zz -r "$root/flow/fill.py" -rd out_gds="$results/6_filled.gds" "$results/6_final.gds" \
    > "$logs/6_kit_fill.log" 2>&1 || {
    cat "$logs/6_kit_fill.log"; echo "run_flow: the fill failed"; return 1; }
  test -s "$results/6_filled.gds" || { echo "run_flow: no filled GDS"; return 1; }
  grep 'density' "$logs/6_kit_fill.log"

  echo "run_flow: KLayout DRC of the filled GDS"
  klayout -zz -rd in_gds="$results/6_filled.gds" -rd report_file="$reports/6_filled_drc.lyrdb" \
    -r "$deck" > "$logs/6_filled_drc.log" 2>&1 || {
    tail -n 20 "$logs/6_filled_drc.log"; echo "run_flow: the DRC failed"; return 1; }
  grep 'Number of DRC errors' "$logs/6_filled_drc.log"
}

# Run the steps and time them together
echo "run_flow: sar_logic on ihp-sg13g2 in $work"
TIMEFORMAT='%R %U %S'
{ time steps 2>&1; } 2> "$work/time.txt"

# Report the time
awk '{ printf "run_flow: done in %.0f s wall, %.0f s CPU\n", $1, $2 + $3 }' "$work/time.txt" | tee "$work/flow_time.txt"
