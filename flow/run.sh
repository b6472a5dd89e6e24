#!/usr/bin/env bash
# One logic block through the stock ORFS flow; work and results under build/flow/DESIGN
set -euo pipefail

design=${1:?usage: run.sh DESIGN [TARGET ...]}
shift
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/$design
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# Start clean so that a stale stage never stands in for a new one
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" FLOW_DESIGN="$design" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" \
  "${@:-finish}"
