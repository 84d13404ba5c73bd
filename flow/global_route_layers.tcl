# ------------------------------------------------------------------------------
# global_route_layers.tcl    met1 capacity for global routing
# ------------------------------------------------------------------------------

# Keep most signal wires off met1, whose tracks the cells' pin landings and
# rails already crowd, so that detailed routing starts with fewer shorts there.
# Placement keeps the platform's figures, so it is the same as before.
set_global_routing_layer_adjustment met1 $::env(TABREC_MET1_ADJUSTMENT)
