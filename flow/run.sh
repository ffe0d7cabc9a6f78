#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow/run}")
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"

# THREADS
# Each step writes the same database whatever its thread count, so the layout does not depend on
# the machine. Routing needs about 8 threads to finish in 10 minutes on CI's 8 cores, and the cap
# keeps a larger machine at that count. signoff sets OMP_NUM_THREADS=1 for its benches, which
# nproc would report, so the count is read without it and handed to the flow's OpenMP as well.
max_threads=8
threads=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
if ((threads > max_threads)); then
  threads=$max_threads
fi
export OMP_NUM_THREADS=$threads

# The flow writes its results, logs, reports and objects under WORK_HOME, never into FLOW_HOME.
rm -rf "$run"
mkdir -p "$run"
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="$threads" \
  finish > "$run/flow.log" 2>&1
# The second line of times gives the CPU of the flow's processes, user then system.
{
  echo "threads $threads"
  echo "wall_seconds $((SECONDS - start))"
  times
} > "$run/time.txt"
