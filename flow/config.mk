# ----------------------------------------------------------------------------
# config.mk  ORFS settings of the March C- engine on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME        = march_bist
export DESIGN_NICKNAME    = march_bist
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/march_bist.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow would give abc the SDC's first -period as a time in ps, and there
# it is a Tcl variable in ns.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# at most two cores for the router and the placer
export NUM_CORES = 2

# ============================================================================
# Corners
# ============================================================================

# Synthesis maps to the platform's typical Liberty. Placement, the tree and
# routing repair at both corners, which span the macro's 1.50 V to 1.95 V.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v40.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Hold repair picks the buffer with the most delay per area, which among the
# delay cells takes more at the slow corner than any path's setup slack, so
# nothing is inserted. Without them it takes a plain buffer.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd* \
                         sky130_fd_sc_hd__dlymetal6s*

# ============================================================================
# Floorplan and placement
# ============================================================================

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# conb_1 beside some cells breaks npc.2, so it is padded at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# ============================================================================
# Clock tree
# ============================================================================

# A macro input may change only between 0.3 ns after the edge at the fast
# corner and 2.1 ns after it at the slow one. Strong leaf buffers keep the
# clock's slew, and with it the slow corner's clock-to-Q, down.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_8

# Port delays count from the registers' mean clock arrival, known only once
# the tree is built, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ENGINE_SDC             = $(SDC_FILE)
