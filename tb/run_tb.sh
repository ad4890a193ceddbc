#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_tb.sh   Run the logic testbench in Icarus and Verilator
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/logic/tb}
mkdir -p "$out"
out=$(cd "$out" && pwd)
status=0

# Icarus, four-state, carries the reset test for unknown outputs
if iverilog -g2012 -o "$out/bhiclk_ctrl_tb.vvp" "$root/tb/bhiclk_ctrl_tb.sv" "$root"/rtl/*.sv \
   && vvp -n "$out/bhiclk_ctrl_tb.vvp" > "$out/icarus.log" 2>&1; then
  echo "icarus:    $(grep -E '^[0-9]+ passed' "$out/icarus.log")"
else
  echo "icarus:    FAILED ($(grep -E '^[0-9]+ passed' "$out/icarus.log" 2>/dev/null || echo 'no result'))"
  status=1
fi

# Verilator, two-state, same testbench
if verilator --binary --timing -j 2 -Wno-UNUSEDSIGNAL -Wno-ZERODLY \
     --top-module bhiclk_ctrl_tb --Mdir "$out/verilator_obj" \
     "$root/tb/bhiclk_ctrl_tb.sv" "$root"/rtl/*.sv > "$out/verilator_build.log" 2>&1 \
   && "$out/verilator_obj/Vbhiclk_ctrl_tb" > "$out/verilator.log" 2>&1; then
  echo "verilator: $(grep -E '^[0-9]+ passed' "$out/verilator.log")"
else
  echo "verilator: FAILED ($(grep -E '^[0-9]+ passed' "$out/verilator.log" 2>/dev/null || echo 'no result'))"
  status=1
fi

exit $status
