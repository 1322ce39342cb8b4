#!/usr/bin/env bash
# Trim controller's self-checking testbench in Icarus; prints failures and unknown_outputs
set -euo pipefail
cd "$(dirname "$0")/.."

run_dir=${SIGNOFF_DIR:-build/trim_logic}
mkdir -p "$run_dir"

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "trim_logic: $tool not found" >&2
    exit 1
  fi
done

iverilog -g2012 -Wall -s trim_logic_tb -o "$run_dir/trim_logic.vvp" \
  rtl/renflo_trim.sv bench/trim_logic.sv

vvp -n "$run_dir/trim_logic.vvp" > "$run_dir/trim_logic.log" 2>&1 || {
  echo "trim_logic: vvp failed, see $run_dir/trim_logic.log" >&2
  exit 1
}

# Only the two figures leave this script as "name = value" lines.
grep '^FAIL ' "$run_dir/trim_logic.log" | head -50 || true
status=0
for figure in failures unknown_outputs; do
  lines=$(grep -c "^$figure\b" "$run_dir/trim_logic.log" || true)
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$run_dir/trim_logic.log")
  if [ "$lines" -ne 1 ] || [ -z "$value" ]; then
    echo "trim_logic: no single readable '$figure = N' line in $run_dir/trim_logic.log" >&2
    status=1
  else
    echo "$figure = $value"
  fi
done
exit $status
