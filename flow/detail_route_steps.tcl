# ------------------------------------------------------------------------------
# detail_route_steps.tcl    Detailed routing schedule and antenna repair
# ------------------------------------------------------------------------------

# detailed_route ran with -single_step_dr, so it only assigned tracks. The
# stock schedule (FlexDR.cpp) rips up and reroutes every net in its first
# three rows before it works on the violations alone, and each such pass costs
# 2 to 4 CPU minutes here. Run its first two rows, skip the third, then run
# its violation rows from the fourth on until no violation is left.
set shape  8
set marker 32

# Clip, offset, maze passes, route shape, marker, fixed shape costs, decay,
# rip-up (0 violations only, 1 all nets, 2 near violations), follow guides
set full_passes {
    {7  0  3      $shape            0     $shape 0.950 1 1}
    {7 -2  3      $shape       $shape     $shape 0.950 1 1}
}
set repair_rows {
    {7  0  8      $shape       $marker   2*$shape 0.950 0 0}
    {7 -1  8      $shape       $marker   2*$shape 0.950 0 0}
    {7 -2  8      $shape       $marker   2*$shape 0.950 0 0}
    {7 -3  8      $shape       $marker   2*$shape 0.950 0 0}
    {7 -4  8      $shape       $marker   2*$shape 0.950 0 0}
    {7 -5  8      $shape       $marker   2*$shape 0.950 0 0}
    {7 -6  8      $shape       $marker   2*$shape 0.950 0 0}
    {7  0  8    2*$shape       $marker   3*$shape 0.950 0 0}
    {7 -1  8    2*$shape       $marker   3*$shape 0.950 0 0}
    {7 -2  8    2*$shape       $marker   3*$shape 0.950 0 0}
    {7 -3  8    2*$shape       $marker   3*$shape 0.950 0 0}
    {7 -4  8    2*$shape       $marker   3*$shape 0.950 0 0}
    {7 -5  8    2*$shape       $marker   4*$shape 0.950 0 0}
    {7 -6  8    2*$shape       $marker   4*$shape 0.950 0 0}
    {7 -3  8      $shape       $marker   4*$shape 0.950 1 0}
    {7  0  8    4*$shape       $marker   4*$shape 0.950 0 0}
    {7 -1  8    4*$shape       $marker   4*$shape 0.950 0 0}
    {7 -2  8    4*$shape       $marker  10*$shape 0.950 0 0}
    {7 -3  8    4*$shape       $marker  10*$shape 0.950 0 0}
    {7 -4  8    4*$shape       $marker  10*$shape 0.950 0 0}
    {7 -5  8      $shape       $marker  10*$shape 0.950 2 0}
    {7 -6  8    4*$shape       $marker  10*$shape 0.950 0 0}
    {5 -2  8      $shape       $marker  10*$shape 0.950 1 0}
    {7  0  8    8*$shape     2*$marker  10*$shape 0.950 0 0}
    {7 -1  8    8*$shape     2*$marker  10*$shape 0.950 0 0}
    {7 -2  8    8*$shape     2*$marker  10*$shape 0.950 0 0}
    {7 -3  8    8*$shape     2*$marker  10*$shape 0.950 0 0}
    {7 -4  8      $shape       $marker  50*$shape 0.950 2 0}
    {7 -5  8    8*$shape     2*$marker  50*$shape 0.950 0 0}
    {7 -6  8    8*$shape     2*$marker  50*$shape 0.950 0 0}
    {3 -1  8      $shape       $marker  50*$shape 0.950 1 0}
    {7  0  8   16*$shape     4*$marker  50*$shape 0.950 0 0}
    {7 -1  8   16*$shape     4*$marker  50*$shape 0.950 0 0}
    {7 -2  8   16*$shape     4*$marker  50*$shape 0.950 0 0}
    {7 -3  8      $shape       $marker  50*$shape 0.950 2 0}
    {7 -4  8   16*$shape     4*$marker  50*$shape 0.950 0 0}
    {7 -5  8   16*$shape     4*$marker  50*$shape 0.950 0 0}
    {7 -6  8   16*$shape     4*$marker 100*$shape 0.990 0 0}
    {3 -2  8      $shape       $marker 100*$shape 0.990 1 0}
    {7  0 16   16*$shape     4*$marker 100*$shape 0.990 0 0}
    {7 -1 16   16*$shape     4*$marker 100*$shape 0.990 0 0}
    {7 -2 16      $shape       $marker 100*$shape 0.990 2 0}
    {7 -3 16   16*$shape     4*$marker 100*$shape 0.990 0 0}
    {7 -4 16   16*$shape     4*$marker 100*$shape 0.990 0 0}
    {7 -5 16   16*$shape     4*$marker 100*$shape 0.990 0 0}
    {7 -6 16   16*$shape     4*$marker 100*$shape 0.990 0 0}
    {3  0  8      $shape       $marker 100*$shape 0.990 1 0}
    {7  0 32   32*$shape     8*$marker 100*$shape 0.999 0 0}
    {7 -1 32      $shape       $marker 100*$shape 0.999 2 0}
    {7 -2 32   32*$shape     8*$marker 100*$shape 0.999 0 0}
    {7 -3 32   32*$shape     8*$marker 100*$shape 0.999 0 0}
    {7 -4 32   32*$shape     8*$marker 100*$shape 0.999 0 0}
    {7 -5 32   32*$shape     8*$marker 100*$shape 0.999 0 0}
    {7 -6 32   32*$shape     8*$marker 100*$shape 0.999 0 0}
    {3 -1  8      $shape       $marker 100*$shape 0.999 1 0}
    {7  0 64      $shape       $marker 100*$shape 0.999 2 0}
    {7 -1 64   64*$shape    16*$marker 100*$shape 0.999 0 0}
    {7 -2 64   64*$shape    16*$marker 100*$shape 0.999 0 0}
    {7 -3 64   64*$shape    16*$marker 100*$shape 0.999 0 0}
    {7 -4 64   64*$shape    16*$marker 100*$shape 0.999 0 0}
    {7 -5 64   64*$shape    16*$marker 100*$shape 0.999 0 0}
    {7 -6 64   64*$shape    16*$marker 100*$shape 0.999 0 0}
}

proc route_step {row} {
    drt::step_dr {*}[lmap value [uplevel 1 [list subst $row]] {expr $value}]
    return [drt::detailed_route_num_drvs]
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set violations -1
foreach row [concat $full_passes $repair_rows] {
    if {$violations == 0} {
        break
    }
    set violations [route_step $row]
}
drt::step_end

# Report the router's own count, as the stock schedule does at its end
utl::metric_int "route__drc_errors" [drt::detailed_route_num_drvs]

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

# Pin access came from global routing, which knows no diode added here, so a
# pass after a repair runs pin access again, with the stock schedule
set arguments [lsearch -all -inline -not -regexp $::all_args {^-(no_pin_access|single_step_dr)$}]

set pass 0
while {[check_antennas] > 0 && $pass < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    incr pass
    if {![repair_antennas]} {
        break
    }
    detailed_route {*}$arguments
}
utl::info FLW 910 "$pass antenna repair passes after detailed routing."
