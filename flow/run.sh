#!/usr/bin/env bash
# rx_logic through the stock ORFS flow on asap7, from synthesis to the final report, in a fresh folder
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME names the ORFS flow folder}"

# fresh work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"
export TMPDIR=/tmp

# We count cores with OMP_NUM_THREADS unset, because signoff sets it to 1 for its single-thread benches
# and GNU nproc obeys it. The flow's tools take their thread count from NUM_CORES.
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
unset OMP_NUM_THREADS OMP_THREAD_LIMIT
echo "NUM_CORES=$cores"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish
