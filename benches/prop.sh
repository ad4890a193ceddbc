#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# prop.sh   Runs the proportional-path benches at one corner
# ------------------------------------------------------------------------------
# usage: bash benches/prop.sh CORNER [BENCH...]
#   CORNER  tt | ss | ff | ss_cold | ff_hot   (process/supply/temperature/res-cap)
#   BENCH   v2i icp pfdcp dr6 (default: all four)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
combined=/opt/pdk/sky130A/libs.tech/combined
corner=${1:?corner}
shift
benches=${*:-"v2i icp pfdcp dr6"}
work=$root/build/prop/$corner
mkdir -p "$work"

# corner table
case $corner in
  tt)      process=tt; vdd=1.8;  temp=27;  rescap=typical ;;
  ss)      process=ss; vdd=1.71; temp=125; rescap=high ;;
  ff)      process=ff; vdd=1.89; temp=-40; rescap=low ;;
  ss_cold) process=ss; vdd=1.71; temp=-40; rescap=high ;;
  ff_hot)  process=ff; vdd=1.71; temp=125; rescap=low ;;
  *) echo "prop.sh: unknown corner $corner" >&2; exit 2 ;;
esac
case $rescap in
  typical) resfile=res_nom;  capfile=cap_nom;  legacy=res_typical__cap_typical ;;
  high)    resfile=res_high; capfile=cap_high; legacy=res_high__cap_high ;;
  low)     resfile=res_low;  capfile=cap_low;  legacy=res_low__cap_low ;;
esac

# model header
# Same contents as the combined library's corner section, with the resistor
# and capacitor parameter files of the corner swapped in.
header=$work/models.spice
cat > "$header" <<HEADER
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $combined/continuous/parameters_fet_$process.spice
.include $combined/continuous/parameters_$resfile.spice
.include $combined/continuous/parameters_$capfile.spice
.include $combined/continuous/models_global.spice
.include $combined/continuous/models_fet.spice
.include $combined/continuous/models_bjt.spice
.include $combined/continuous/models_diodes.spice
.include $combined/continuous/models_resistors.spice
.include $combined/continuous/models_capacitors.spice
.include $combined/corners/$process.spice
.include $combined/corners/$process/specialized_cells.spice
.include $combined/rescap/$legacy.spice
.include $combined/rescap/${legacy}__lin.spice
.param vdd=$vdd
.temp $temp
HEADER

# runs
status=0
for bench in $benches; do
  deck=$root/benches/prop_$bench.sp
  [ -f "$deck" ] || { echo "prop.sh: missing $deck" >&2; exit 2; }
  # Swap the deck's own model line, supply and temperature for the corner's.
  sed -e "s|^\.lib .*sky130.lib.spice.*|.include $header|" \
      -e "/^\.param vdd=/d" -e "/^\.temp /d" \
      -e "s|\.\./circuits/|$root/circuits/|" \
      "$deck" > "$work/$bench.sp"
  log=$work/$bench.log
  if ! (cd "$work" && ngspice -b "$bench.sp" > "$log" 2>&1); then
    echo "prop.sh: $bench failed at $corner, see $log" >&2; status=1; continue
  fi
  if grep -iE "error|no such|unknown|singular|too small|aborted" "$log" | grep -qv "^Warning"; then
    echo "prop.sh: $bench reported an error at $corner, see $log" >&2; status=1
  fi
  echo "== $bench $corner"
  grep -E "^[a-z_0-9]+ += " "$log" || { echo "prop.sh: $bench printed no figure" >&2; status=1; }
done
exit $status
