# ferband_logic through the stock OpenROAD-flow-scripts on ihp-sg13g2 (make flow)
#
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; FERBAND_ROOT is the project's root, set by the
# project's Makefile. Results, logs and reports go under build/flow (WORK_HOME).

export DESIGN_NAME     = ferband_logic
export DESIGN_NICKNAME = ferband_logic
export PLATFORM        = ihp-sg13g2

# SystemVerilog through the flow's own slang front end (read_slang, built into Yosys); the flow
# passes -D SYNTHESIS, so the delay lines become the kit's delay cells
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(sort $(wildcard $(FERBAND_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(FERBAND_ROOT)/rtl
export SDC_FILE             = $(FERBAND_ROOT)/flow/constraint.sdc
# The SDC again after the tree is built (flow/post_cts.tcl); the flow unsets SDC_FILE by then
export FERBAND_SDC          = $(SDC_FILE)

# Two corners timed and repaired in every step: slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 50 ps over zero, so that the routed design keeps positive hold slack
# after the final parasitics replace the placement estimate
export HOLD_SLACK_MARGIN = 0.05

# Floorplan: 4,505 cells from synthesis (499 flops) at 40 % core utilisation
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The delay lines' cells stay as instantiated (flow/delay_cells.tcl): held from the floorplan
# on, released for the tree alone (flow/pre_cts.tcl), held again after it (flow/post_cts.tcl)
export PRE_FLOORPLAN_TCL = $(FERBAND_ROOT)/flow/delay_cells.tcl
export PRE_CTS_TCL       = $(FERBAND_ROOT)/flow/pre_cts.tcl

# Clock tree: the kit's fanout limit of 8 binds the tree too, so leaves of 8 at most, and a
# buffer every 50 um from the root (at 100 um the feedback tree's root drove its 16 leaf
# buffers directly: docs/notes/049)
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50

# Timing repair after the tree, with the SDC read again once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FERBAND_ROOT)/flow/post_cts.tcl

# Routing tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a
# layer adjustment of 0.3
export MAKE_TRACKS   = $(FERBAND_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FERBAND_ROOT)/flow/fastroute.tcl

# Fill without decap cells (fill placed before detailed routing is clean)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
