#!/bin/bash
# the logic's self-checking bench and its reset test (Icarus); prints failures and reset_unknowns
set -euo pipefail
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

iverilog -g2012 -o "$out/tb_dr_calctl.vvp" logic/dr_calctl.sv logic/tb/calctl_model.sv logic/tb/tb_dr_calctl.sv
iverilog -g2012 -o "$out/tb_reset.vvp" logic/dr_calctl.sv logic/tb/tb_reset.sv
vvp -n "$out/tb_dr_calctl.vvp" > "$out/tb_dr_calctl.log"
vvp -n "$out/tb_reset.vvp" > "$out/tb_reset.log"

status=0
for pair in tb_dr_calctl:failures tb_reset:reset_unknowns; do
  log=$out/${pair%%:*}.log
  name=${pair##*:}
  grep -m 20 '^FAIL' "$log" >&2 || true
  line=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  if [ "$(printf '%s' "$line" | grep -c .)" != 1 ]; then
    echo "error: $log has no single '$name = N' line" >&2
    status=1
  else
    echo "$line"
  fi
done
exit $status
