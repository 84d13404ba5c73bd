# ------------------------------------------------------------------------------
# global_route_antennas.tcl    Antenna repair with margin on global routes
# ------------------------------------------------------------------------------

# Detailed routes run longer than global ones, and every diode added after
# detailed routing costs another pass of pin access and routing
repair_antennas -ratio_margin $::env(TABREC_ANTENNA_MARGIN) -iterations 3
check_placement -verbose
