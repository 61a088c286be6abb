# ==========================================================================
# config.mk  stock OpenROAD flow settings for flucap_ctrl
# ==========================================================================

FLUCAP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FLUCAP_RTL  := $(abspath $(FLUCAP_FLOW)/../rtl)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = flucap_ctrl
export DESIGN_NICKNAME = flucap_ctrl
export PLATFORM        = sky130hd

# --------------------------------------------------------------------------
# Sources
# --------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND   = slang
export VERILOG_INCLUDE_DIRS = $(FLUCAP_RTL)
export VERILOG_FILES        = $(addprefix $(FLUCAP_RTL)/, \
    flucap_ctrl.sv flucap_regs.sv flucap_seq.sv flucap_search.sv \
    flucap_lockdet.sv flucap_edges.sv flucap_trim.sv flucap_sync.sv \
    flucap_resetsync.sv flucap_mash.sv)
export SDC_FILE             = $(FLUCAP_FLOW)/constraint.sdc

# The kit's full-adder cells give ripple carries through the modulator's
# chained accumulators, so Yosys's own carry look-ahead is used instead.
# ABC keeps that look-ahead only when it maps one module at a time: on the
# flattened design it rebuilt comparators and reductions as long chains.
export ADDER_MAP_FILE :=
export SYNTH_HIERARCHICAL = 1

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

# The Liberty beyond the project's ss (1.71 V, 125 C) and ff (1.89 V, -40 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION       = 30
export PLACE_DENSITY          = 0.50
export GPL_ROUTABILITY_DRIVEN = 0

# --------------------------------------------------------------------------
# Timing repair
# --------------------------------------------------------------------------

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1

# Repair runs once, after the clock tree. A second pass on global-route
# parasitics moved no slack by more than 35 ps and cost over a CPU minute.
export SKIP_INCREMENTAL_REPAIR = 1

export PRE_DETAIL_PLACE_TCL = $(FLUCAP_FLOW)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLUCAP_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLUCAP_FLOW)/tie_padding.tcl

# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------

# Global routing leaves every pin's access points in the database and keeps
# them current through its own repairs, so detailed routing reuses them. Its
# own pin access would take another four CPU minutes for the same result.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -drc_report_iter_step 5 -no_pin_access -verbose 1

# For the same reason the diodes are placed after global routing. The
# stock repair after detailed routing would route new diodes without access
# points, so antenna_route.tcl takes its place.
export POST_GLOBAL_ROUTE_TCL        = $(FLUCAP_FLOW)/antenna_margin.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(FLUCAP_FLOW)/antenna_route.tcl
