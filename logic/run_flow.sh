#!/bin/bash
# dr_calctl through the stock OpenROAD flow (sky130hd) into build/flow; flow_report.py reads it
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "error: the flow failed; see $work/flow.log" >&2
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s" >&2
