#!/bin/bash
# OpenROAD flow of the SAR logic
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Check the flow and its tools
: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow folder}"
test -f "$FLOW_HOME/Makefile" || { echo "run_flow: no OpenROAD flow in $FLOW_HOME"; exit 1; }
for tool in yosys openroad klayout; do
  command -v "$tool" > /dev/null || { echo "run_flow: missing tool $tool"; exit 1; }
done

# Start from an empty work folder, so no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
flow=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# Run synthesis to the final GDS, then the platform's KLayout DRC
echo "run_flow: sar_logic on ihp-sg13g2 in $work"
TIMEFORMAT='%R %U %S'
{ time "${flow[@]}" finish drc > "$work/flow.log" 2>&1; } 2> "$work/time.txt" || {
  tail -n 40 "$work/flow.log"
  echo "run_flow: the flow failed, see $work/flow.log"
  exit 1
}

# Report the time
awk '{ printf "run_flow: done in %.0f s wall, %.0f s CPU\n", $1, $2 + $3 }' "$work/time.txt" | tee "$work/flow_time.txt"
