# ------------------------------------------------------------------------------
# global_route_layers.tcl    met1 capacity and hold cells for global routing
# ------------------------------------------------------------------------------

# Keep most signal wires off met1, whose tracks the cells' pin landings and
# rails already crowd, so that detailed routing starts with fewer shorts there.
# Placement keeps the platform's figures, so it is the same as before.
set_global_routing_layer_adjustment met1 $::env(TABREC_MET1_ADJUSTMENT)

# ------------------------------------------------------------------------------
# Hold buffers
# ------------------------------------------------------------------------------

# Keep the delay cells out of the hold repair after global routing. It finds
# only a few tenths of a nanosecond to add on deser's input words, and a
# dlygate4sd3_1 there (1.3 ns at the slow corner) on a shared input net broke
# setup on the sibling path into deser/d_last
set_dont_use [get_lib_cells {*/sky130_fd_sc_hd__dlygate* */sky130_fd_sc_hd__dlymetal* */sky130_fd_sc_hd__clkdlybuf4s*}]
