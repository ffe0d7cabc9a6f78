#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow/run}")
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# The flow writes its results, logs, reports and objects under WORK_HOME, never into FLOW_HOME.
rm -rf "$run"
mkdir -p "$run"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=1 \
  finish > "$run/flow.log" 2>&1
# The second line of times gives the CPU of the flow's processes, user then system.
{
  echo "wall_seconds $((SECONDS - start))"
  times
} > "$run/time.txt"
