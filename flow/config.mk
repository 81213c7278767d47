# ------------------------------------------------------------------
# config.mk: ook_seq in the stock OpenROAD flow, sky130hd
# ------------------------------------------------------------------
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME    = ook_seq
export PLATFORM       = sky130hd
export VERILOG_FILES  = $(PROJECT)/rtl/ook_seq.sv
export SDC_FILE       = $(PROJECT)/flow/constraint.sdc

# ---- timing corners
# The fast Liberty is at 1.95 V, 0.03 V under the logic range's 1.98 V: the kit has none higher.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# ---- clock tree
# Small buffers and no latency-balancing delay chains: the root stays toggling in the on state, when
# the gated branches rest, so its buffers are most of the sequencer's power there.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
	-repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
	-root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2

export NUM_CORES ?= 2

# ---- reports
# setup and hold paths at each corner, beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corners.tcl
