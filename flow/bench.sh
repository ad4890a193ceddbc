#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# bench.sh   Flow figures of bhiclk_ctrl from the flow's reports
# ------------------------------------------------------------------------------
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow_bench}/orfs
design=sky130hd/bhiclk_ctrl/base
logs=$work/logs/$design
reports=$work/reports/$design
results=$work/results/$design
status=0

fail() {
  echo "flow_bench: $*" >&2
  status=1
}

# ------------------------------------------------------------------------------
# Flow from a clean folder
# ------------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)
if ! FLOW_WORK=$work bash "$root/flow/flow.sh" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
run_s=$(( $(date +%s) - started ))

# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------
# The router's last count is checked against the violations listed in its
# own DRC report, which it writes even when the count is zero.
route_violations=$(sed -nE 's/.*Number of violations = ([0-9]+)\.?$/\1/p' "$logs/5_2_route.log" 2>/dev/null | tail -n 1)
if [ -z "$route_violations" ]; then
  fail "no violation count in $logs/5_2_route.log"
elif [ ! -f "$reports/5_route_drc.rpt" ]; then
  fail "no detailed-route DRC report $reports/5_route_drc.rpt"
  route_violations=
else
  listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt")
  if [ "$listed" != "$route_violations" ]; then
    fail "the router counted $route_violations violations and its report lists $listed"
    route_violations=
  fi
fi

# ------------------------------------------------------------------------------
# Antenna violations after routing
# ------------------------------------------------------------------------------
antenna_violations=$(sed -nE 's/.*Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" 2>/dev/null | tail -n 1)
if [ -z "$antenna_violations" ]; then
  fail "no check_antennas result in $logs/5_2_route.log"
elif [ ! -f "$reports/drt_antennas.log" ]; then
  fail "no antenna report $reports/drt_antennas.log"
  antenna_violations=
fi

# ------------------------------------------------------------------------------
# Slack of each corner, routed and extracted
# ------------------------------------------------------------------------------
number='-?[0-9]+(\.[0-9]+)?'
slack() {
  sed -nE "s/^corner $1 $2_slack_ns ($number)$/\1/p" "$reports/6_corner_slack.rpt" 2>/dev/null
}
declare -A slacks
for corner in slow fast; do
  for check in setup hold; do
    value=$(slack $corner $check)
    [ -n "$value" ] || fail "no $check slack of corner $corner in $reports/6_corner_slack.rpt"
    slacks[${check}_$corner]=$value
  done
done

# ------------------------------------------------------------------------------
# Derate, as the final SDC holds it
# ------------------------------------------------------------------------------
# Both the early and the late derate must be there. The smaller of the two
# departures from 1 is the figure.
early=$(sed -nE "s/^set_timing_derate -early ($number)$/\1/p" "$results/6_final.sdc" 2>/dev/null | sort -u)
late=$(sed -nE "s/^set_timing_derate -late ($number)$/\1/p" "$results/6_final.sdc" 2>/dev/null | sort -u)
derate_pct=
if [ "$(wc -w <<< "$early")" != 1 ] || [ "$(wc -w <<< "$late")" != 1 ]; then
  fail "no single early and late derate in $results/6_final.sdc"
else
  derate_pct=$(awk -v early="$early" -v late="$late" \
    'BEGIN { a = (1 - early) * 100; b = (late - 1) * 100; printf "%.2f", (a < b ? a : b) }')
fi

# ------------------------------------------------------------------------------
# Power at the fast corner
# ------------------------------------------------------------------------------
# The final report gives one power table a corner, from the activity that
# flow/power_activity.tcl sets. The fast corner's is the larger, with the
# divider clocks at their top frequency.
power_w=$(awk '
  /^Corner: / { corner = $2 }
  corner == "fast" && $1 == "Total" && NF >= 5 { print $5; exit }
' "$reports/6_finish.rpt" 2>/dev/null)
power_mw=
if [[ "$power_w" =~ ^[0-9.]+(e[-+]?[0-9]+)?$ ]]; then
  power_mw=$(awk -v watt="$power_w" 'BEGIN { printf "%.4f", watt * 1000 }')
else
  fail "no total power of corner fast in $reports/6_finish.rpt"
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
figure() {
  [ -n "$2" ] && echo "$1 = $2"
}
figure route_violations    "$route_violations"
figure antenna_violations  "$antenna_violations"
figure setup_slack_slow_ns "${slacks[setup_slow]:-}"
figure hold_slack_slow_ns  "${slacks[hold_slow]:-}"
figure setup_slack_fast_ns "${slacks[setup_fast]:-}"
figure hold_slack_fast_ns  "${slacks[hold_fast]:-}"
figure derate_pct          "$derate_pct"
figure power_mw            "$power_mw"
echo "run_s = $run_s"
[ -n "$power_mw" ] && echo "power_mw is the fast corner's (ff, 1.95 V, -40 C, routed and extracted)"

exit $status
