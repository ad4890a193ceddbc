#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# plots.sh   Datasheet plots from the typical loop run
# ------------------------------------------------------------------------------
# Writes doc/lock_transient.png and doc/tuning_tt.png from the files that the
# loop bench leaves in its run folder (default: the last make lock).
set -euo pipefail

run=${1:-build/signoff/bhiclk.sim.loop/spec/loop/tt}
for file in "$run/phase_error.txt" "$run/loop.dat" "$run/fit.log"; do
    [ -f "$file" ] || { echo "plots: missing $file" >&2; exit 1; }
done
command -v gnuplot >/dev/null || { echo "plots: gnuplot is not installed" >&2; exit 1; }

work=build/plots
mkdir -p "$work"

# Code against time, one point a nanosecond
awk 'NR > 1 && int($1 * 1e9) != last { last = int($1 * 1e9); print $1 * 1e9, $6 }' "$run/loop.dat" > "$work/code.txt"
awk '$1 == "fit" { print $2, $3, 4 / $4 / 1e6 }' "$run/fit.log" > "$work/fit.txt"

gnuplot <<GNUPLOT
set terminal pngcairo size 720,440 font "sans,10"
set output "doc/lock_transient.png"
set multiplot layout 2,1 title "Closed loop on transistors, tt, 27 C (schematic)"
set grid
set ylabel "phase error (ps)"
set xlabel "reference cycle"
set yrange [-200:600]
plot "$run/phase_error.txt" using 1:3 skip 1 with linespoints pt 7 ps 0.5 title "fb - ref", \
     40 with lines dt 2 lc rgb "gray" notitle, -40 with lines dt 2 lc rgb "gray" notitle
set ylabel "DAC code"
set xlabel "time (ns)"
set autoscale y
plot "$work/code.txt" using 1:2 with lines title "integral code"
unset multiplot

set output "doc/tuning_tt.png"
set title "Ring frequency over bands and codes, tt, 27 C (schematic)"
set xlabel "DAC code"
set ylabel "frequency (MHz)"
set key outside right
set yrange [*:*]
plot for [band=0:7] "$work/fit.txt" using (\$1 == band ? \$2 : 1/0):3 with linespoints pt 7 title sprintf("band %d", band), \
     800 with lines dt 2 lc rgb "gray" title "800 MHz"
GNUPLOT
echo "plots: doc/lock_transient.png doc/tuning_tt.png"
