#!/bin/bash
# SAR logic testbench and reset test
set -uo pipefail
work=${SIGNOFF_DIR:-build/logic}
params=tests/cases/model_ideal.params
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "logic: missing tool $tool"; exit 1; }
done

# Compile and run one testbench; its log is kept beside the image
simulate() {
  local name=$1
  shift
  echo "logic: compiling $name"
  iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1 || {
    cat "$work/$name.compile.log"
    echo "logic: $name does not compile"
    exit 1
  }
  echo "logic: running $name"
  vvp -n "$work/$name.vvp" +model_params="$params" +model_seed=1 > "$work/$name.log" 2>&1
  local status=$?
  grep -E '^(FAIL|UNKNOWN) ' "$work/$name.log"
  if [ "$status" -ne 0 ]; then
    tail -n 20 "$work/$name.log"
    echo "logic: $name stopped with status $status"
    exit 1
  fi
}

# Read one count; a missing or repeated count stops the bench
count() {
  local name=$1 label=$2 values
  values=$(sed -n "s/^$name: $label \([0-9][0-9]*\)$/\1/p" "$work/$name.log")
  if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
    echo "logic: no single '$label' count in $work/$name.log" >&2
    exit 1
  fi
  echo "$values"
}

simulate sar_logic_tb tests/logic/sar_logic_tb.sv rtl/huesar8_model.sv rtl/sar_logic.sv
simulate sar_logic_reset_tb tests/logic/sar_logic_reset_tb.sv rtl/sar_logic.sv

grep '^sar_logic_tb: conversions checked' "$work/sar_logic_tb.log"
failures=$(count sar_logic_tb failures) || exit 1
unknown=$(count sar_logic_reset_tb "unknown outputs") || exit 1
echo "failures = $failures"
echo "unknown_outputs = $unknown"
