#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build_cosim.sh   Build the d_cosim shared object of bhiclk_ctrl
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/logic}
mkdir -p "$out"
out=$(cd "$out" && pwd)
objdir=$out/cosim_obj

# ngspice headers for d_cosim (struct co_info, Digital_t)
ngspice_bin=$(command -v ngspice)
ngspice_src=${NGSPICE_SHARE:-$(dirname "$ngspice_bin")/../share/ngspice}/scripts/src
if [ ! -f "$ngspice_src/ngspice/cosim.h" ]; then
  echo "build_cosim: cosim.h not found under $ngspice_src" >&2
  exit 1
fi

# Verilate the wrapper and build its archives with position-independent code.
# Every signal is public, so the testbench preload can find registers by name.
verilator --cc --build -j 2 \
  -Wall -Wno-UNUSEDSIGNAL --x-initial unique --public-flat-rw \
  --top-module bhiclk_cosim --prefix Vbhiclk_cosim --Mdir "$objdir" \
  -CFLAGS -fPIC \
  "$root/tb/bhiclk_cosim.sv" "$root"/rtl/*.sv

# The shim indexes the vectors by bit, so their widths must match it
grep -q 'VL_IN64(&in,43,0)'   "$objdir/Vbhiclk_cosim.h"
grep -q 'VL_OUT64(&out,34,0)' "$objdir/Vbhiclk_cosim.h"

# Shim and link
verilator_include=$(verilator --getenv VERILATOR_ROOT)/include
g++ -std=c++17 -O2 -fPIC -c "$root/tb/cosim_shim.cpp" -o "$objdir/cosim_shim.o" \
  -I"$objdir" -I"$verilator_include" -I"$verilator_include/vltstd" -I"$ngspice_src"
g++ -shared -o "$out/bhiclk_cosim.so" "$objdir/cosim_shim.o" \
  "$objdir/Vbhiclk_cosim__ALL.a" "$objdir/libverilated.a" -pthread -Wl,--exclude-libs,ALL

# Preload check, loads the library as ngspice does
g++ -std=c++17 -O2 -o "$out/preload_check" "$root/tb/preload_check.cpp" -I"$ngspice_src" -ldl

echo "build_cosim: $out/bhiclk_cosim.so"
