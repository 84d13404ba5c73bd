#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# run.tcl    Tabrec logic through the OpenROAD flow, then its figures
# ------------------------------------------------------------------------------

set flow_dir [file dirname [file normalize [info script]]]
set root     [file dirname $flow_dir]
set work     [file join $root build flow]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name must name the installed folder"
    }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool: $tool"
    }
}

# Every core of the machine unless NUM_CORES names fewer
if {![info exists ::env(NUM_CORES)] || $::env(NUM_CORES) eq ""} {
    set ::env(NUM_CORES) [string trim [exec nproc]]
}

# Yosys's abc hangs under a long TMPDIR
set ::env(TMPDIR) /tmp

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# CPU ticks of this process's waited children (fields 16 and 17 of its stat)
proc child_ticks {} {
    set channel [open /proc/self/stat]
    set stat    [read $channel]
    close $channel
    set fields  [regexp -all -inline {\S+} [string range $stat [string last ) $stat]+1 end]]
    return [expr {[lindex $fields 13] + [lindex $fields 14]}]
}

file delete -force $work
file mkdir $work
set log         [file join $work flow.log]
set clock_ticks [string trim [exec getconf CLK_TCK]]

set start_ms    [clock milliseconds]
set start_ticks [child_ticks]

set status [catch {
    exec make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $flow_dir config.mk] \
        WORK_HOME=$work \
        NUM_CORES=$::env(NUM_CORES) \
        finish >& $log
}]

set wall_s [expr {([clock milliseconds] - $start_ms) / 1000.0}]
set cpu_s  [expr {double([child_ticks] - $start_ticks) / $clock_ticks}]

if {$status} {
    puts stderr [exec tail -n 40 $log]
    fail "the flow stopped; its log is $log"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

source [file join $flow_dir metrics.tcl]

set logs [file join $work logs sky130hd tabrec_logic base]
if {[catch {flow_metrics::figures $logs} figures]} {
    fail $figures
}
foreach {name value} $figures {
    puts "$name = $value"
}
puts "cores = $::env(NUM_CORES)"
puts [format "wall_s = %.1f" $wall_s]
puts [format "cpu_s = %.1f" $cpu_s]
