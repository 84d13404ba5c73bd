# ------------------------------------------------------------------------------
# fastroute.tcl    Global routing layers and their capacity
# ------------------------------------------------------------------------------

# Keep most signal wires off met1, whose tracks the cells' pin landings and
# rails already crowd, so that detailed routing starts with fewer shorts there
set_global_routing_layer_adjustment met1      $::env(TABREC_MET1_ADJUSTMENT)
set_global_routing_layer_adjustment met2-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
