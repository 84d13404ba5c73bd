# ------------------------------------------------------------------------------
# global_route_antennas.tcl    Antenna repair with margin on global routes
# ------------------------------------------------------------------------------

# Detailed routes run longer than global ones, and every diode added after
# detailed routing costs another pass of pin access and routing. Diodes only,
# since detailed routing need not keep a jumper of the global routes.
repair_antennas -ratio_margin $::env(TABREC_ANTENNA_MARGIN) -iterations 3 -diode_only
check_placement -verbose
