#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# cpu_watch.tcl    CPU seconds and wall time of each run folder
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "cpu_watch: $message"
    exit 1
}

if {[llength $argv] < 3} {
    fail "usage: cpu_watch.tcl STOP_FILE TABLE ROOT ?PATTERN ...?"
}
set stop_file [lindex $argv 0]
set table     [lindex $argv 1]
set root      [lindex $argv 2]
set patterns  [lrange $argv 3 end]

if {![file isdirectory $root]} {
    fail "$root is no folder"
}
foreach pattern $patterns {
    if {[file pathtype $pattern] ne "absolute"} {
        fail "pattern $pattern is not an absolute path"
    }
}
set root       [file normalize $root]
set clock_tick [string trim [exec getconf CLK_TCK]]
set period_ms  500
set start      [expr {[clock milliseconds] / 1000.0}]

# ------------------------------------------------------------------------------
# One process
# ------------------------------------------------------------------------------

# Start time and CPU ticks from /proc/PID/stat, fields after the command's ")"
proc stat_fields {pid} {
    set channel [open /proc/$pid/stat]
    set text    [read $channel]
    close $channel
    set fields  [regexp -all -inline {\S+} [string range $text [string last ) $text]+1 end]]
    return [list [lindex $fields 19] [expr {[lindex $fields 11] + [lindex $fields 12]}]]
}

# Below ROOT, the path from it; below a PATTERN such as a planted fault's copy
# of the project, the path from the pattern's folder
proc inside {path} {
    set path [file normalize $path]
    if {[string first "$::root/" $path] == 0} {
        return [string range $path [string length $::root]+1 end]
    }
    foreach pattern $::patterns {
        if {[string match $pattern $path] || [string match $pattern/* $path]} {
            set base [file dirname $pattern]
            return [string range $path [string length $base]+1 end]
        }
    }
    return ""
}

# A command bench's children carry SIGNOFF_DIR; a deck's ngspice runs in its folder
proc run_folder {pid} {
    if {![catch {open /proc/$pid/environ} channel]} {
        fconfigure $channel -translation binary
        set environment [split [read $channel] "\0"]
        close $channel
        foreach entry $environment {
            if {[string match SIGNOFF_DIR=* $entry]} {
                set folder [inside [string range $entry 12 end]]
                if {$folder ne ""} {
                    return $folder
                }
            }
        }
    }
    if {[catch {file readlink /proc/$pid/cwd} cwd]} {
        return ""
    }
    return [inside $cwd]
}

# ------------------------------------------------------------------------------
# Polling
# ------------------------------------------------------------------------------

array set folder_of {}
array set ticks_of  {}
array set first_of  {}
array set last_of   {}

proc poll {} {
    set now [expr {[clock milliseconds] / 1000.0}]
    foreach entry [glob -nocomplain -directory /proc -tails {[0-9]*}] {
        if {[catch {stat_fields $entry} found]} {
            continue
        }
        lassign $found started ticks
        set id $entry:$started
        if {![info exists ::folder_of($id)]} {
            set folder [run_folder $entry]
            if {$folder eq ""} {
                continue
            }
            set ::folder_of($id) $folder
            set ::first_of($id)  $now
            set ::ticks_of($id)  0
        }
        set ::ticks_of($id) [expr {max($::ticks_of($id), $ticks)}]
        set ::last_of($id)  $now
    }
}

while {![file exists $stop_file]} {
    poll
    after $period_ms
}
poll

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

array set cpu       {}
array set begin     {}
array set end       {}
array set processes {}
foreach id [array names folder_of] {
    set folder $folder_of($id)
    if {![info exists cpu($folder)]} {
        set cpu($folder)       0.0
        set begin($folder)     $first_of($id)
        set end($folder)       $last_of($id)
        set processes($folder) 0
    }
    set cpu($folder)       [expr {$cpu($folder) + double($ticks_of($id)) / $clock_tick}]
    set begin($folder)     [expr {min($begin($folder), $first_of($id))}]
    set end($folder)       [expr {max($end($folder), $last_of($id))}]
    incr processes($folder)
}

set channel [open $table w]
puts $channel "folder\tcpu_s\twall_s\tstart_s\tprocesses"
foreach folder [lsort [array names cpu]] {
    puts $channel [format "%s\t%.1f\t%.1f\t%.1f\t%d" $folder $cpu($folder) \
        [expr {$end($folder) - $begin($folder)}] [expr {$begin($folder) - $start}] \
        $processes($folder)]
}
close $channel
