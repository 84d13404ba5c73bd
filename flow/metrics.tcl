#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# metrics.tcl    Figures from the flow's final metrics files
# ------------------------------------------------------------------------------

package require json

namespace eval flow_metrics {
    variable corners {slow fast}

    # Figure, stage file, key, form
    variable keys {
        drc_errors          5_2_route.json  detailedroute__route__drc_errors          count
        antenna_violations  5_2_route.json  detailedroute__antenna__violating__nets   count
        cells               6_report.json   finish__design__instance__count__stdcell  count
        area_um2            6_report.json   finish__design__instance__area__stdcell   %.1f
        utilisation         6_report.json   finish__design__instance__utilization     %.4f
    }
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc flow_metrics::stage {logs file} {
    set path [file join $logs $file]
    if {![file isfile $path]} {
        error "missing stage file $path"
    }
    set channel [open $path]
    set text    [read $channel]
    close $channel
    if {[catch {json::json2dict $text} metrics]} {
        error "$path does not parse: $metrics"
    }
    return $metrics
}

# A finite decimal number as JSON writes it; Tcl alone also takes nan and 0x10
proc flow_metrics::number {metrics file key} {
    if {![dict exists $metrics $key]} {
        error "$file has no key $key"
    }
    set value [dict get $metrics $key]
    if {![regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "$file key $key holds '$value', not a number"
    }
    return $value
}

proc flow_metrics::count {metrics file key} {
    set value [number $metrics $file $key]
    if {![regexp {^[0-9]+$} $value]} {
        error "$file key $key holds '$value', not a count"
    }
    return $value
}

# Rounds away from zero below it, so a negative slack never prints as zero
proc flow_metrics::slack {value} {
    set text [format %.4f $value]
    if {$value < 0 && $text >= 0} {
        set text -0.0001
    }
    return $text
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc flow_metrics::figures {logs} {
    variable corners
    variable keys

    set files {}
    foreach file [lsort -unique [concat 6_report.json [lmap {name file key form} $keys {set file}]]] {
        dict set files $file [stage $logs $file]
    }
    set final [dict get $files 6_report.json]

    set figures {}
    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            set value [number $final 6_report.json "finish__timing__${check}__ws__corner:$corner"]
            dict set figures ${check}_slack_${corner}_ns [slack $value]
            if {$worst eq {} || $value < $worst} {
                set worst $value
            }
        }
        dict set figures ${check}_slack_ns [slack $worst]
    }

    foreach {name file key form} $keys {
        set metrics [dict get $files $file]
        if {$form eq "count"} {
            dict set figures $name [count $metrics $file $key]
        } else {
            dict set figures $name [format $form [number $metrics $file $key]]
        }
    }
    dict set figures violations [expr {[dict get $figures drc_errors] + [dict get $figures antenna_violations]}]
    return $figures
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh metrics.tcl LOGDIR"
        exit 2
    }
    if {[catch {flow_metrics::figures [lindex $::argv 0]} figures]} {
        puts stderr "flow metrics: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
