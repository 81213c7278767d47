#!/bin/sh
# ------------------------------------------------------------------
# run.sh: ook_seq through the stock OpenROAD flow, then its figures
# ------------------------------------------------------------------
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME is not set}"
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    echo "run.sh: the flow failed; see $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

python3 "$root/flow/figures.py" "$work"
