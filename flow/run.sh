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

# ---- inputs by content
# A copied tree has new mtimes, so the routed die is kept while the digest
# of its sources is unchanged.
digest=$(cd "$root" && cat rtl/*.sv flow/runtime.mk flow/fastroute.tcl flow/$die/* | sha256sum | cut -d' ' -f1)
final=$work/results/asap7/$die/base
if [ -f "$work/digest" ] && [ "$(cat "$work/digest")" = "$digest" ] &&
   [ -f "$final/6_final.odb" ] && [ -f "$final/6_final.spef" ]; then
  echo "$die: routed die is up to date"
  exit 0
fi
rm -f "$work/digest"

# ---- the flow, timed
start=$(date +%s)
CERD2D_ROOT=$root make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/$die/config.mk" \
  WORK_HOME="$work" NUM_CORES="$threads" > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  exit 1
}
end=$(date +%s)
echo "$digest" > "$work/digest"

printf 'die      %s\nthreads  %s\nwall_s   %s\n' "$die" "$threads" $((end - start)) > "$work/walltime.txt"
cat "$work/walltime.txt"
