# ------------------------------------------------------------------------------
# post_cts.tcl    Tree balance and timing repair on the built clocks
# ------------------------------------------------------------------------------

# Read the SDC again, so that its clocks propagate through the trees
set ::clock_tree_built 1
source $::env(TABREC_SDC)

estimate_parasitics -placement

# ------------------------------------------------------------------------------
# Tree balance
# ------------------------------------------------------------------------------

# The trees are built apart, and clk125's, which clocks most of the registers,
# ends about 1 ns after clk250's at the slow corner, more than the half-cycle
# crossings in deser can absorb. Delay the earlier clock at its port by a chain
# of buffers until the two mean arrivals agree within half a stage.
set balance_cell      sky130_fd_sc_hd__clkbuf_2
set balance_limit     16
set balance_tolerance 0.1

proc mean_arrival {clock} {
    set pins  [all_registers -clock [get_clocks $clock] -clock_pins]
    set total 0.0
    foreach pin $pins {
        set total [expr {$total + [get_property $pin arrival_max_rise]}]
    }
    return [expr {$total / [llength $pins]}]
}

set gap  [expr {[mean_arrival clk125] - [mean_arrival clk250]}]
set port [expr {$gap > 0 ? "clk250" : "clk125"}]
set late [expr {$gap > 0 ? "clk125" : "clk250"}]

set block [ord::get_db_block]
set net   [[$block findBTerm $port] getNet]
set root  [[lindex [$net getITerms] 0] getInst]
set spot  [lmap value [$root getLocation] {ord::dbu_to_microns $value}]

utl::info FLW 900 [format "Clock trees %.3f ns apart at the slow corner, %s earlier." [expr {abs($gap)}] $port]

set remaining [expr {abs($gap)}]
set step      0.0
set stage     0
while {$stage < $balance_limit && $remaining > max($balance_tolerance, $step / 2)} {
    incr stage
    insert_buffer -buffer_cell $balance_cell -net [$net getName] -location $spot \
        -buffer_name ${port}_balance_$stage -net_name ${port}_balance_net_$stage
    estimate_parasitics -placement

    set next [expr {[mean_arrival $late] - [mean_arrival $port]}]
    set step [expr {$remaining - $next}]
    if {$step <= 0} {
        utl::error FLW 901 "A balance buffer on $port did not delay its tree."
    }
    set remaining $next
}

utl::info FLW 902 [format "%d balance buffers on %s, trees %.3f ns apart." $stage $port $remaining]

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------

# More hold margin here than after global routing (config.mk)
set ::env(HOLD_SLACK_MARGIN) $::env(TABREC_CTS_HOLD_MARGIN)
repair_timing_helper

detailed_placement
check_placement -verbose
