#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow/run}")
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# ROUTING THREADS
# Only global and detailed routing take more than one thread (flow/route_threads.tcl). Both give
# the same layout on any thread count, and every other step runs on one, so the result does not
# depend on the machine. Beyond 8 threads the router gains little on this block.
max_route_threads=8
route_threads=$(nproc)
if ((route_threads > max_route_threads)); then
  route_threads=$max_route_threads
fi

# The flow writes its results, logs, reports and objects under WORK_HOME, never into FLOW_HOME.
rm -rf "$run"
mkdir -p "$run"
start=$SECONDS
ROUTE_THREADS=$route_threads make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$run" NUM_CORES=1 finish > "$run/flow.log" 2>&1
# The second line of times gives the CPU of the flow's processes, user then system.
{
  echo "route_threads $route_threads"
  echo "wall_seconds $((SECONDS - start))"
  times
} > "$run/time.txt"
