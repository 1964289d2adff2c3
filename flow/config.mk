# ==============================================================================
# config.mk                lane logic in the stock sky130hd flow
# ==============================================================================

export DESIGN_NAME     = winbidi_logic
export DESIGN_NICKNAME = winbidi_logic
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export FLOW_DIR           := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export RTL_DIR            := $(abspath $(FLOW_DIR)/../rtl)
export VERILOG_FILES       = $(wildcard $(RTL_DIR)/*_pkg.sv) $(filter-out %_pkg.sv,$(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# Without -noabc the adders become slow ripple chains.
export SYNTH_ARGS = -noabc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

LIBERTY_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES   = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and routing
# ------------------------------------------------------------------------------

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.10
export TNS_END_PERCENT   = 100
export OR_SEED           = 1

# A site of padding each side gave the detailed router a third fewer
# violations to clear in its first pass and halved the pin access time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL                      = $(FLOW_DIR)/fastroute.tcl

# Antennas are repaired with margin after global routing, so that the
# repair after detailed routing, which reroutes the whole block from pin
# access, has as little left to do as the router's longer wires allow.
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_global_route.tcl
