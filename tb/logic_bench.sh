#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_bench.sh   Reset test and logic bench of bhiclk_ctrl
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic/bench}
mkdir -p "$out"
status=0
started=$(date +%s)

# ------------------------------------------------------------------------------
# Reset test, Icarus
# ------------------------------------------------------------------------------
if iverilog -g2012 -o "$out/reset.vvp" "$root/tb/bhiclk_reset_tb.sv" "$root"/rtl/*.sv \
   && vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 \
   && grep -E '^reset_unknown_outputs = [0-9]+$' "$out/reset.log"; then
  :
else
  echo "logic_bench: reset test did not run, see $out/reset.log" >&2
  status=1
fi

# ------------------------------------------------------------------------------
# Register-level testbench, Icarus
# ------------------------------------------------------------------------------
# Its failed checks count towards the bench's failures. A run that ends
# without its summary line gives no figure at all.
rtl_failed=
if iverilog -g2012 -o "$out/ctrl_tb.vvp" "$root/tb/bhiclk_ctrl_tb.sv" "$root"/rtl/*.sv; then
  vvp -n "$out/ctrl_tb.vvp" > "$out/ctrl_tb.log" 2>&1
  rtl_failed=$(sed -nE 's/^[0-9]+ passed, ([0-9]+) failed$/\1/p' "$out/ctrl_tb.log")
fi
if [ -z "$rtl_failed" ]; then
  echo "logic_bench: register-level testbench gave no result, see $out/ctrl_tb.log" >&2
  status=1
fi
grep -E '^FAIL ' "$out/ctrl_tb.log" 2>/dev/null

# ------------------------------------------------------------------------------
# Cases closed around the loop model, nominal tables
# ------------------------------------------------------------------------------
# The bench binary is rebuilt here, so a change to rtl/ reaches the
# Verilated logic inside the model.
model_failed=
cal_fail_caught=
if make -s -C "$root" build/logic/logic_bench > "$out/model_build.log" 2>&1; then
  (cd "$root" && build/logic/logic_bench tests/cases/logic/nominal) > "$out/model_cases.log" 2>&1
  model_failed=$(sed -nE 's/^failures = ([0-9]+)$/\1/p' "$out/model_cases.log")
  cal_fail_caught=$(sed -nE 's/^cal_fail_caught = ([01])$/\1/p' "$out/model_cases.log")
fi
if [ -z "$model_failed" ] || [ -z "$cal_fail_caught" ]; then
  echo "logic_bench: model cases gave no result, see $out/model_build.log and $out/model_cases.log" >&2
  status=1
fi
grep -E '^(PASS|FAIL) ' "$out/model_cases.log" 2>/dev/null

# ------------------------------------------------------------------------------
# Figures, only when both parts ran
# ------------------------------------------------------------------------------
if [ -n "$rtl_failed" ] && [ -n "$model_failed" ]; then
  echo "failures = $((rtl_failed + model_failed))"
fi
if [ -n "$cal_fail_caught" ]; then
  echo "cal_fail_caught = $cal_fail_caught"
fi

echo "run_s = $(( $(date +%s) - started ))"
exit $status
