#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  One die through the stock ORFS asap7 flow
# ----------------------------------------------------------------------------
set -euo pipefail

die=${1:?usage: flow/run.sh cerd2d_rx|cerd2d_tx [threads]}
threads=${2:-$(nproc)}
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/$die
: "${FLOW_HOME:?FLOW_HOME is not set}"

[ -f "$root/flow/$die/config.mk" ] || { echo "no flow settings for $die" >&2; exit 1; }
mkdir -p "$work"

# ---- the flow, timed
start=$(date +%s)
CERD2D_ROOT=$root make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/$die/config.mk" \
  WORK_HOME="$work" NUM_CORES="$threads" > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  exit 1
}
end=$(date +%s)

printf 'die      %s\nthreads  %s\nwall_s   %s\n' "$die" "$threads" $((end - start)) > "$work/walltime.txt"
cat "$work/walltime.txt"
