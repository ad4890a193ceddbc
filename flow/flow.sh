#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh   bhiclk_ctrl through the OpenROAD flow on sky130hd
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
target=${1:-finish}

export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" \
  "$target" "${@:2}"
