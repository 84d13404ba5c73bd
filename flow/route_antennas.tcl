# ------------------------------------------------------------------------------
# route_antennas.tcl    Antenna repair after detailed routing
# ------------------------------------------------------------------------------

# Detailed routing reuses the global router's pin access, which knows no diode
# added here, so each pass after a repair runs pin access again
set arguments [lsearch -all -inline -not -exact $::all_args -no_pin_access]

set pass 0
while {[check_antennas] > 0 && $pass < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    incr pass
    if {![repair_antennas]} {
        break
    }
    detailed_route {*}$arguments
}
utl::info FLW 910 "$pass antenna repair passes after detailed routing."
