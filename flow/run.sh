#!/bin/sh
# ------------------------------------------------------------------
# run.sh: ook_seq through the stock OpenROAD flow, then its figures
# ------------------------------------------------------------------
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/ook_seq/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
rm -rf "$work"
mkdir -p "$work"

# ---- place and route
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
    tail -20 "$work/flow.log" >&2
    echo "run.sh: the flow failed; see $work/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

# ---- on-state activity of the routed netlist
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -l "$cells/primitives.v" -l "$cells/sky130_fd_sc_hd.v" \
    -o "$work/on_state.vvp" "$results/6_final.v" "$root/flow/on_state_tb.sv"
(cd "$work" && vvp -n on_state.vvp > on_state.log 2>&1) || {
    cat "$work/on_state.log" >&2
    echo "run.sh: the routed netlist did not reach its on state" >&2
    exit 1
}

# ---- power by Liberty with the routed wires
RESULTS=$results VCD=$work/on_state.vcd openroad -no_init -exit "$root/flow/power.tcl" > "$work/power.log" 2>&1 || {
    tail -20 "$work/power.log" >&2
    echo "run.sh: OpenSTA's power report failed" >&2
    exit 1
}

# ---- figures
python3 "$root/flow/figures.py" "$work"
