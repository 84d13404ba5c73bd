# ------------------------------------------------------------------------------
# config.mk    Tabrec logic through the OpenROAD flow on sky130hd
# ------------------------------------------------------------------------------

TABREC_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TABREC_ROOT := $(patsubst %/,%,$(dir $(TABREC_FLOW)))
CELL_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = tabrec_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(TABREC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TABREC_FLOW)/tabrec_logic.sdc

# The flow unsets SDC_FILE before the clock tree, so post_cts.tcl reads this
export TABREC_SDC         = $(SDC_FILE)

# Without -noabc, Yosys maps the adders on sky130hd as slow ripple chains
export SYNTH_ARGS         = -noabc

# Keep popcounts and sums out of sky130's full-adder cells, whose chains cost
# slicer_cal about 3 ns at the slow corner, and keep the modules apart through
# synthesis, which gained it another 0.9 ns
export ADDER_MAP_FILE    :=
export SYNTH_HIERARCHICAL = 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.60

# Keep a free site either side of every cell: pin access then meets no
# abutting pair, and detailed routing starts with fewer violations
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Repair after the clock tree runs in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TABREC_FLOW)/post_cts.tcl

# The repair after the tree keeps 0.1 ns of hold margin (post_cts.tcl), the
# one after global routing only 0.02 ns: there a hold buffer on a shared
# input net cost a sibling path 0.3 ns of setup at the slow corner
export HOLD_SLACK_MARGIN      = 0.02
export TABREC_CTS_HOLD_MARGIN = 0.1
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export OR_SEED                = 42

export PRE_GLOBAL_ROUTE_TCL   = $(TABREC_FLOW)/global_route_layers.tcl
export TABREC_MET1_ADJUSTMENT = 0.7

# Run pin access once, in global routing, and reuse it in detailed routing,
# whose iterations detail_route_steps.tcl runs one by one
export DETAILED_ROUTE_ARGS    = -or_seed $(OR_SEED) -verbose 1 -no_pin_access \
                                -single_step_dr

# Repair antennas on the global routes with margin, and again after detailed
# routing only where a net still breaks the rule
export TABREC_ANTENNA_MARGIN  = 20
export POST_GLOBAL_ROUTE_TCL  = $(TABREC_FLOW)/global_route_antennas.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL  = $(TABREC_FLOW)/detail_route_steps.tcl

# IR drop is no figure of this flow
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(TABREC_FLOW)/final_report.tcl
