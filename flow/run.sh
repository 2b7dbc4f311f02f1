#!/usr/bin/env bash
# the stock flow on vref_ctrl: results, reports and logs under build/flow
# with no arguments, a clean run to the end; else the flow's own targets
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
work="$root/build/flow"
if [ $# -eq 0 ]; then
  rm -rf "$work"
  set -- finish
fi
mkdir -p "$work"
exec make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" \
  "$@"
