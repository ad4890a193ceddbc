#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_bench.sh   Reset test and logic bench of bhiclk_ctrl
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic/bench}
mkdir -p "$out"
status=0

# Reset test, Icarus
if iverilog -g2012 -o "$out/reset.vvp" "$root/tb/bhiclk_reset_tb.sv" "$root"/rtl/*.sv \
   && vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 \
   && grep -E '^reset_unknown_outputs = [0-9]+$' "$out/reset.log"; then
  :
else
  echo "logic_bench: reset test did not run, see $out/reset.log" >&2
  status=1
fi

exit $status
