#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
results=$work/results/sky130hd/lulad_seq/base

export LULAD_ROOT=$root PDK_ROOT=${PDK_ROOT:?PDK_ROOT is not set}
export TMPDIR=/tmp TERM=xterm

# every run starts clean, so a failed step never leaves stale results behind
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
status=0
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_HOME="$flow_home" NUM_CORES=1 finish >"$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS exited $status, see $work/flow.log" >&2
    exit 1
fi

for file in 6_final.odb 6_final.v 6_final.spef 6_final.sdc 6_final.gds; do
    [ -s "$results/$file" ] || { echo "flow: $results/$file was not written" >&2; exit 1; }
done
echo "flow: lulad_seq placed and routed in $(( $(date +%s) - start )) s, results in $results"
