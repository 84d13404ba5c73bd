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

# Leave out the rare complex gates and the strong logic drives, so that pin
# access, which works on every master and orientation, meets fewer of them.
# Buffers, inverters, clock and delay cells and registers stay in.
export DONT_USE_CELLS     = \
    sky130_fd_sc_hd__a2111o_1 \
    sky130_fd_sc_hd__a2111o_2 \
    sky130_fd_sc_hd__a2111o_4 \
    sky130_fd_sc_hd__a2111oi_0 \
    sky130_fd_sc_hd__a2111oi_1 \
    sky130_fd_sc_hd__a2111oi_2 \
    sky130_fd_sc_hd__a2111oi_4 \
    sky130_fd_sc_hd__a211o_4 \
    sky130_fd_sc_hd__a211oi_4 \
    sky130_fd_sc_hd__a21bo_4 \
    sky130_fd_sc_hd__a21boi_4 \
    sky130_fd_sc_hd__a21o_4 \
    sky130_fd_sc_hd__a21oi_4 \
    sky130_fd_sc_hd__a221o_4 \
    sky130_fd_sc_hd__a221oi_4 \
    sky130_fd_sc_hd__a222oi_1 \
    sky130_fd_sc_hd__a22o_4 \
    sky130_fd_sc_hd__a22oi_4 \
    sky130_fd_sc_hd__a2bb2o_1 \
    sky130_fd_sc_hd__a2bb2o_2 \
    sky130_fd_sc_hd__a2bb2o_4 \
    sky130_fd_sc_hd__a2bb2oi_1 \
    sky130_fd_sc_hd__a2bb2oi_2 \
    sky130_fd_sc_hd__a2bb2oi_4 \
    sky130_fd_sc_hd__a311o_1 \
    sky130_fd_sc_hd__a311o_2 \
    sky130_fd_sc_hd__a311o_4 \
    sky130_fd_sc_hd__a311oi_1 \
    sky130_fd_sc_hd__a311oi_2 \
    sky130_fd_sc_hd__a311oi_4 \
    sky130_fd_sc_hd__a31o_4 \
    sky130_fd_sc_hd__a31oi_4 \
    sky130_fd_sc_hd__a32o_1 \
    sky130_fd_sc_hd__a32o_2 \
    sky130_fd_sc_hd__a32o_4 \
    sky130_fd_sc_hd__a32oi_1 \
    sky130_fd_sc_hd__a32oi_2 \
    sky130_fd_sc_hd__a32oi_4 \
    sky130_fd_sc_hd__a41o_1 \
    sky130_fd_sc_hd__a41o_2 \
    sky130_fd_sc_hd__a41o_4 \
    sky130_fd_sc_hd__a41oi_1 \
    sky130_fd_sc_hd__a41oi_2 \
    sky130_fd_sc_hd__a41oi_4 \
    sky130_fd_sc_hd__and2_4 \
    sky130_fd_sc_hd__and2b_4 \
    sky130_fd_sc_hd__and3_4 \
    sky130_fd_sc_hd__and3b_4 \
    sky130_fd_sc_hd__and4_4 \
    sky130_fd_sc_hd__and4b_1 \
    sky130_fd_sc_hd__and4b_2 \
    sky130_fd_sc_hd__and4b_4 \
    sky130_fd_sc_hd__and4bb_1 \
    sky130_fd_sc_hd__and4bb_2 \
    sky130_fd_sc_hd__and4bb_4 \
    sky130_fd_sc_hd__fa_4 \
    sky130_fd_sc_hd__ha_4 \
    sky130_fd_sc_hd__maj3_4 \
    sky130_fd_sc_hd__mux2_4 \
    sky130_fd_sc_hd__mux2_8 \
    sky130_fd_sc_hd__mux2i_4 \
    sky130_fd_sc_hd__mux4_1 \
    sky130_fd_sc_hd__mux4_2 \
    sky130_fd_sc_hd__mux4_4 \
    sky130_fd_sc_hd__nand2_4 \
    sky130_fd_sc_hd__nand2_8 \
    sky130_fd_sc_hd__nand2b_4 \
    sky130_fd_sc_hd__nand3_4 \
    sky130_fd_sc_hd__nand3b_4 \
    sky130_fd_sc_hd__nand4_4 \
    sky130_fd_sc_hd__nand4b_1 \
    sky130_fd_sc_hd__nand4b_2 \
    sky130_fd_sc_hd__nand4b_4 \
    sky130_fd_sc_hd__nand4bb_1 \
    sky130_fd_sc_hd__nand4bb_2 \
    sky130_fd_sc_hd__nand4bb_4 \
    sky130_fd_sc_hd__nor2_4 \
    sky130_fd_sc_hd__nor2_8 \
    sky130_fd_sc_hd__nor2b_4 \
    sky130_fd_sc_hd__nor3_4 \
    sky130_fd_sc_hd__nor3b_4 \
    sky130_fd_sc_hd__nor4_4 \
    sky130_fd_sc_hd__nor4b_1 \
    sky130_fd_sc_hd__nor4b_2 \
    sky130_fd_sc_hd__nor4b_4 \
    sky130_fd_sc_hd__nor4bb_1 \
    sky130_fd_sc_hd__nor4bb_2 \
    sky130_fd_sc_hd__nor4bb_4 \
    sky130_fd_sc_hd__o2111a_1 \
    sky130_fd_sc_hd__o2111a_2 \
    sky130_fd_sc_hd__o2111a_4 \
    sky130_fd_sc_hd__o2111ai_1 \
    sky130_fd_sc_hd__o2111ai_2 \
    sky130_fd_sc_hd__o2111ai_4 \
    sky130_fd_sc_hd__o211a_4 \
    sky130_fd_sc_hd__o211ai_4 \
    sky130_fd_sc_hd__o21a_4 \
    sky130_fd_sc_hd__o21ai_4 \
    sky130_fd_sc_hd__o21ba_4 \
    sky130_fd_sc_hd__o21bai_4 \
    sky130_fd_sc_hd__o221a_4 \
    sky130_fd_sc_hd__o221ai_4 \
    sky130_fd_sc_hd__o22a_4 \
    sky130_fd_sc_hd__o22ai_4 \
    sky130_fd_sc_hd__o2bb2a_1 \
    sky130_fd_sc_hd__o2bb2a_2 \
    sky130_fd_sc_hd__o2bb2a_4 \
    sky130_fd_sc_hd__o2bb2ai_1 \
    sky130_fd_sc_hd__o2bb2ai_2 \
    sky130_fd_sc_hd__o2bb2ai_4 \
    sky130_fd_sc_hd__o311a_1 \
    sky130_fd_sc_hd__o311a_2 \
    sky130_fd_sc_hd__o311a_4 \
    sky130_fd_sc_hd__o311ai_0 \
    sky130_fd_sc_hd__o311ai_1 \
    sky130_fd_sc_hd__o311ai_2 \
    sky130_fd_sc_hd__o311ai_4 \
    sky130_fd_sc_hd__o31a_4 \
    sky130_fd_sc_hd__o31ai_4 \
    sky130_fd_sc_hd__o32a_1 \
    sky130_fd_sc_hd__o32a_2 \
    sky130_fd_sc_hd__o32a_4 \
    sky130_fd_sc_hd__o32ai_1 \
    sky130_fd_sc_hd__o32ai_2 \
    sky130_fd_sc_hd__o32ai_4 \
    sky130_fd_sc_hd__o41a_1 \
    sky130_fd_sc_hd__o41a_2 \
    sky130_fd_sc_hd__o41a_4 \
    sky130_fd_sc_hd__o41ai_1 \
    sky130_fd_sc_hd__o41ai_2 \
    sky130_fd_sc_hd__o41ai_4 \
    sky130_fd_sc_hd__or2_4 \
    sky130_fd_sc_hd__or2b_4 \
    sky130_fd_sc_hd__or3_4 \
    sky130_fd_sc_hd__or3b_4 \
    sky130_fd_sc_hd__or4_4 \
    sky130_fd_sc_hd__or4b_1 \
    sky130_fd_sc_hd__or4b_2 \
    sky130_fd_sc_hd__or4b_4 \
    sky130_fd_sc_hd__or4bb_1 \
    sky130_fd_sc_hd__or4bb_2 \
    sky130_fd_sc_hd__or4bb_4 \
    sky130_fd_sc_hd__sdlclkp_4 \
    sky130_fd_sc_hd__sedfxtp_4 \
    sky130_fd_sc_hd__xnor2_4 \
    sky130_fd_sc_hd__xnor3_1 \
    sky130_fd_sc_hd__xnor3_2 \
    sky130_fd_sc_hd__xnor3_4 \
    sky130_fd_sc_hd__xor2_4 \
    sky130_fd_sc_hd__xor3_1 \
    sky130_fd_sc_hd__xor3_2 \
    sky130_fd_sc_hd__xor3_4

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

# Keep a free site between cells, so that pin access finds no abutting pair
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Repair after the clock tree runs in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TABREC_FLOW)/post_cts.tcl

export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export OR_SEED                = 42

export FASTROUTE_TCL          = $(TABREC_FLOW)/fastroute.tcl
export TABREC_MET1_ADJUSTMENT = 0.9

# Run pin access once, in global routing, and reuse it in detailed routing
export DETAILED_ROUTE_ARGS    = -or_seed $(OR_SEED) -verbose 1 -no_pin_access \
                                -drc_report_iter_step 5

# Repair antennas on the global routes with margin, and again after detailed
# routing only where a net still breaks the rule
export TABREC_ANTENNA_MARGIN  = 20
export POST_GLOBAL_ROUTE_TCL  = $(TABREC_FLOW)/global_route_antennas.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL  = $(TABREC_FLOW)/route_antennas.tcl

# IR drop is no figure of this flow
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(TABREC_FLOW)/final_report.tcl
