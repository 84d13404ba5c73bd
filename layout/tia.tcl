# ------------------------------------------------------------------------------
# tia.tcl    Drawn TIA from the kit's device generators
# ------------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set netlist [file join $root spice tia.spice]
set output  [file join $root build gds tia.gds]

# Rows, left to right. The row above drops its wires down into the channel and
# the row below drops them up. Mirrored devices drop at their right end, and a
# capacitor beside the rows straddles the channel's right end. The anchors of
# the two rows share a left edge, so the devices of in and feedback meet there.
set rows {
    above {xinput_source xzero_source xcf xcommon_gate xpair_p xload_p xbleed
           xtail xsource_diode xsource_sink xizero xib xamp_tail xmatch
           xmatch_source xreplica_sink xreplica_feedback xreplica_input_source
           xreplica_zero xreplica_zero_source xreplica_match_source
           xreplica_match xamp_p xamp_n xamp_diode xamp_out}
    below {xload_n xcascode xpair_n xzero xfeedback xcommon_source xsink
           xreplica_common_source xreplica_cascode xreplica_load_n1
           xreplica_load_n2 xreplica_load_n3 xreplica_load_n4 xreplica_pair_n
           xreplica_pair_p xreplica_tail xreplica_common_gate xreplica_bleed
           xreplica_load_p4 xreplica_load_p3 xreplica_load_p2 xreplica_load_p1}
    beside {xbias_hold}
}
set anchors  {above xcf below xfeedback}
set mirrored {xzero_source xcascode xpair_n xzero}

# Terminals that drop at the body end, so one device links two clusters
set far_ends {xfeedback drain}

set cell_gap     1.4
set track_gap    0.3
set track_width  0.4
set rail_width   1.0
set rails        {vdd vss}
set near_below   {outn}
set near_above   {outp}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc read_subckt {path cell} {
    set channel [open $path]
    set lines {}
    foreach line [split [read $channel] \n] {
        regsub {\$.*} $line {} line
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel

    set ports   {}
    set devices {}
    set inside  0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $cell}]
                if {$inside} { set ports [lrange $words 2 end] }
            }
            .ends   { set inside 0 }
            x* {
                if {!$inside} continue
                set at [lsearch -glob $words sky130_fd_pr__*]
                set device [dict create name [lindex $words 0] \
                    model [lindex $words $at] nodes [lrange $words 1 $at-1] m 1]
                foreach pair [lrange $words $at+1 end] {
                    lassign [split $pair =] key value
                    dict set device $key $value
                }
                if {[dict exists $device nf]} { error "[lindex $words 0]: give fingers as m" }
                lappend devices $device
            }
            default {
                if {$inside} { error "no generator for: $line" }
            }
        }
    }
    list $ports $devices
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc snapped {value} { format %.3f [expr {round($value / 0.005) * 0.005}] }

proc area {x1 y1 x2 y2} {
    box values [snapped [expr {min($x1, $x2)}]] [snapped [expr {min($y1, $y2)}]] \
               [snapped [expr {max($x1, $x2)}]] [snapped [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Cut enclosure 0.055 on all sides and 0.085 north and south
proc via1 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    area [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# The kit's via procedures read the box in internal units
proc kit_via {command} {
    units internal
    $command
    units microns
}

proc via2 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    area [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    kit_via sky130::via2_draw
}

proc via3 {x y} {
    set x [snapped $x]
    set y [snapped $y]
    area [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    kit_via sky130::via3_draw
}

proc strap {ends y} {
    rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$y - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$y + 0.2}]
}

# Bounding box of paint in a window
proc probe {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [expr {[lindex [what -list] 0] ne ""}]
    set bbox [select bbox]
    select clear
    if {!$found} { return {} }
    return $bbox
}

proc merge {a b} {
    if {$a eq ""} { return $b }
    if {$b eq ""} { return $a }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
         [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Contacts hold their plane, so each probe names them too
set ring_types   psc,nsc,li,mcon
set metal1_types m1,mcon,via1
set metal3_types m3,via2,via3,mimcap,mimcc
set metal4_types m4,via3,mimcc,via4

set resistor_widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}

# Kit draws fixed widths only, so take the narrowest that covers w
proc resistor_model {device} {
    set model [dict get $device model]
    if {[regexp {_\dp\d\d$} $model]} { return $model }
    set width [dict get $device w]
    foreach {suffix drawn} $::resistor_widths {
        if {$drawn >= $width - 0.001} break
    }
    return ${model}_$suffix
}

# Ring contacts go on the side away from the gate
proc generate {device side} {
    set name  [dict get $device name]
    set model [dict get $device model]
    set contacts [expr {$side > 0 ? "viagr" : "viagl"}]
    area 0 0 0 0
    switch -glob -- $model {
        *fet* {
            set kind mos
            magic::gencell sky130::$model $name w [dict get $device w] \
                l [dict get $device l] nf [dict get $device m] m 1 $contacts 100
        }
        *res_high_po* {
            set kind res
            if {[dict get $device m] != 1} { error "$name: resistor m must be 1" }
            magic::gencell sky130::[resistor_model $device] $name \
                l [dict get $device l] viagr 100
        }
        *cap_mim_m3_1 {
            set kind mim
            if {[dict get $device m] != 1} { error "$name: capacitor m must be 1" }
            magic::gencell sky130::$model $name w [dict get $device w] \
                l [dict get $device l]
        }
        default { error "$name: no generator for $model" }
    }
    set cell [instance list celldef $name]
    select cell $name
    delete
    return [list $kind $cell]
}

# Terminal geometry about the cell origin
proc measure {kind cell} {
    load $cell
    units microns
    select top cell
    lassign [box values] left bottom right top
    set shape [dict create left $left bottom $bottom right $right top $top]

    switch $kind {
        mos {
            lassign [probe $::ring_types $left -0.005 $right 0.005] ring_left - ring_right -
            set xg [expr {$ring_left + 0.085}]
            set xb [expr {$ring_right - 0.085}]
            lassign [probe $::metal1_types [expr {$xg + 0.2}] -0.005 [expr {$xb - 0.2}] 0.005] first - last -
            lassign [probe $::metal1_types $first -0.005 [expr {$first + 0.4}] 0.005] - - first_right -
            set column [expr {$first_right - $first}]
            set x0 [expr {$first + $column / 2}]
            set xn [expr {$last - $column / 2}]
            set fingers [dict get [cellname list property $cell parameters] nf]
            set pitch [expr {$fingers ? ($xn - $x0) / $fingers : 0}]

            # Gate pads sit above and below the fingers, alternating on short gates
            set upper {}
            set lower {}
            foreach finger [expr {$fingers > 1 ? {0 1} : {0}}] {
                set centre [expr {$x0 + ($finger + 0.5) * $pitch}]
                set x1 [expr {$centre - 0.005}]
                set x2 [expr {$centre + 0.005}]
                set upper [merge $upper [probe $::metal1_types $x1 0.005 $x2 $top]]
                set lower [merge $lower [probe $::metal1_types $x1 $bottom $x2 -0.005]]
            }
            set inner_left  [expr {$xg + 0.2}]
            set inner_right [expr {$xb - 0.2}]
            set y [expr {([lindex $upper 1] + [lindex $upper 3]) / 2}]
            set upper_row [probe $::metal1_types $inner_left [expr {$y - 0.005}] $inner_right [expr {$y + 0.005}]]
            set y [expr {([lindex $lower 1] + [lindex $lower 3]) / 2}]
            set lower_row [probe $::metal1_types $inner_left [expr {$y - 0.005}] $inner_right [expr {$y + 0.005}]]
            lappend shape xg $xg xb $xb x0 $x0 pitch $pitch fingers $fingers \
                upper $upper lower $lower upper_row $upper_row lower_row $lower_row
        }
        res {
            lassign [probe $::ring_types $left -0.005 $right 0.005] ring_left - ring_right -
            lappend shape xg [expr {$ring_left + 0.085}] xb [expr {$ring_right - 0.085}] \
                upper [probe $::metal1_types -0.005 0.005 0.005 $top] \
                lower [probe $::metal1_types -0.005 $bottom 0.005 -0.005]
        }
        mim {
            lappend shape plate [probe $::metal3_types $left $bottom $right $top] \
                top_plate [probe $::metal4_types $left $bottom [expr {($left + $right) / 2}] $top]
        }
    }
    load tia
    units microns
    return $shape
}

# ------------------------------------------------------------------------------
# Device wiring: straps and vias to a list of {net x y} drop points
# ------------------------------------------------------------------------------

# Side 1 puts the gate on the ring's left and the drops at the left end,
# side -1 mirrors both. Far terminals drop beside the body instead.
proc wire_mos {nodes shape ox oy side far} {
    lassign $nodes drain gate source body
    dict with shape {}
    if {$side > 0} {
        set gate_ring $xg
        set body_ring $xb
        set upper_end [lindex $upper_row 2]
        set lower_end [lindex $lower_row 2]
    } else {
        set gate_ring $xb
        set body_ring $xg
        set upper_end [lindex $upper_row 0]
        set lower_end [lindex $lower_row 0]
    }
    set gate_ring [expr {$ox + $gate_ring}]
    set body_ring [expr {$ox + $body_ring}]
    set x0 [expr {$ox + $x0}]

    # Four drops 0.7 apart, past the ring on single fingers. Far terminals take
    # the slots next to the body's, and near ones close up behind the gate's.
    set gate_x [expr {$ox - $side * max(-$side * ($gate_ring - $ox), 1.05)}]
    set body_x [expr {$ox + $side * max($side * ($body_ring - $ox), 1.05)}]
    set near_x $gate_x
    set far_x  $body_x
    foreach terminal {drain source} {
        if {$terminal in $far} {
            set far_x [expr {$far_x - $side * 0.7}]
            dict set drop_x $terminal $far_x
        } else {
            set near_x [expr {$near_x + $side * 0.7}]
            dict set drop_x $terminal $near_x
        }
    }
    if {$far ne "" && $side * ($far_x - $near_x) < 0.7} { error "too narrow for drops at both ends" }
    set xd [dict get $drop_x drain]
    set xs [dict get $drop_x source]

    # Gate pads joined over the ring
    lassign $upper - uy1 - uy2
    lassign $lower - ly1 - ly2
    set uy1 [expr {$oy + $uy1}]
    set uy2 [expr {$oy + $uy2}]
    set ly1 [expr {$oy + $ly1}]
    set ly2 [expr {$oy + $ly2}]
    set outer [expr {$gate_ring - $side * 0.13}]
    rect m1 [expr {$gate_ring - 0.13}] $ly1 [expr {$gate_ring + 0.13}] $uy2
    rect m1 $outer $uy1 [expr {$ox + $upper_end}] $uy2
    rect m1 $outer $ly1 [expr {$ox + $lower_end}] $ly2
    via1 $gate_ring $oy
    rect m2 $gate_x [expr {$oy - 0.13}] $gate_ring [expr {$oy + 0.13}]
    via2 $gate_x $oy

    # Drains strapped above the gate pads, sources below
    set yd [expr {$uy2 + 0.1}]
    set ys [expr {$ly1 - 0.1}]
    set drain_ends  [list $xd]
    set source_ends [list $xs]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        via1 $x $oy
        if {$k % 2 == 0} {
            rect m2 [expr {$x - 0.13}] $oy [expr {$x + 0.13}] $yd
            lappend drain_ends $x
        } else {
            rect m2 [expr {$x - 0.13}] $oy [expr {$x + 0.13}] $ys
            lappend source_ends $x
        }
    }
    strap $drain_ends $yd
    strap $source_ends $ys
    via2 $xd $yd
    via2 $xs $ys

    # Body through the ring's contacts on the far side
    via1 $body_ring $oy
    rect m2 $body_ring [expr {$oy - 0.13}] $body_x [expr {$oy + 0.13}]
    via2 $body_x $oy

    list [list $gate $gate_x $oy] [list $drain $xd $yd] [list $source $xs $ys] \
         [list $body $body_x $oy]
}

proc wire_res {nodes shape ox oy} {
    lassign $nodes end1 end2 body
    dict with shape {}
    set xg [expr {$ox + $xg}]
    set xb [expr {$ox + $xb}]
    set yu [expr {$oy + ([lindex $upper 1] + [lindex $upper 3]) / 2}]
    set yl [expr {$oy + ([lindex $lower 1] + [lindex $lower 3]) / 2}]

    via1 $ox $yu
    rect m2 $xg [expr {$yu - 0.13}] $ox [expr {$yu + 0.13}]
    via2 $xg $yu
    via1 $ox $yl
    via2 $ox $yl
    via1 $xb $oy
    via2 $xb $oy

    list [list $end1 $xg $yu] [list $end2 $ox $yl] [list $body $xb $oy]
}

proc track_y {net} {
    if {[dict exists $::track $net]} { return [dict get $::track $net] }
    return 0
}

# Top plate (first node) leaves on metal 4 past the bottom plate's edge, and a
# capacitor beside the channel (direction 0) meets its tracks directly
proc wire_mim {nodes shape ox oy direction} {
    lassign $nodes top_net bottom_net
    dict with shape {}
    lassign $plate px1 py1 px2 py2
    lassign $top_plate tx1 ty1 tx2 ty2
    set xt [expr {$ox + $tx1 + 0.4}]
    set xb [expr {$ox + $px2 - 0.4}]
    if {$direction == 0} {
        set xt [expr {$ox + $px1 - 1.6}]
        set yt [track_y $top_net]
        set yb [track_y $bottom_net]
        rect m4 $xt [expr {$yt - 0.2}] [expr {$ox + $tx1 + 0.4}] [expr {$yt + 0.2}]
        rect m3 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$yt + 0.3}]
    } elseif {$direction < 0} {
        set edge [expr {$oy + $py1}]
        set yt   [expr {$edge - 1.6}]
        rect m4 [expr {$xt - 0.2}] [expr {$oy + $ty1 + 0.4}] [expr {$xt + 0.2}] $yt
        set yb   [expr {$edge + 0.3}]
    } else {
        set edge [expr {$oy + $py2}]
        set yt   [expr {$edge + 1.6}]
        rect m4 [expr {$xt - 0.2}] [expr {$oy + $ty2 - 0.4}] [expr {$xt + 0.2}] $yt
        set yb   [expr {$edge - 0.3}]
    }
    via3 $xt $yt
    list [list $top_net $xt $yt] [list $bottom_net $xb $yb]
}

# ------------------------------------------------------------------------------
# Generate and measure
# ------------------------------------------------------------------------------

load tia
units microns

# Coordinates on the 5 nm grid
snap internal

lassign [read_subckt $netlist tia] ports netlist_devices
set devices [dict create]
foreach device $netlist_devices {
    dict set devices [dict get $device name] $device
}

set placed [concat {*}[dict values $rows]]
foreach name [dict keys $devices] {
    if {$name ni $placed} { error "$name has no place in a row" }
}
foreach name $placed {
    if {![dict exists $devices $name]} { error "$name is placed but not in the netlist" }
}

set shapes [dict create]
foreach name $placed {
    set side [expr {$name in $mirrored ? -1 : 1}]
    lassign [generate [dict get $devices $name] $side] kind cell
    dict set shapes $name [dict merge [measure $kind $cell] [dict create kind $kind cell $cell side $side]]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Row below hangs from y = 0, the channel sits over it and the row above rests
# on it. The first pass paints nothing and only finds where each net drops.
proc place_rows {row_above_y draw} {
    global rows shapes devices cell_gap stack_y anchors far_ends
    set drops {}
    set right 0

    # Row starts that line the anchors up
    set lead [dict create beside 0]
    dict for {row anchor} $anchors {
        set at [lsearch [dict get $rows $row] $anchor]
        if {$at < 0} { error "anchor $anchor is not in row $row" }
        set x 0
        foreach name [lrange [dict get $rows $row] 0 $at-1] {
            set x [expr {$x + [dict get $shapes $name right] - [dict get $shapes $name left] + $cell_gap}]
        }
        dict set lead $row $x
    }
    set first [tcl::mathfunc::max {*}[dict values $lead]]

    foreach {row direction} {above -1 below 1 beside 0} {
        set x [expr {$row eq "beside" ? $right + 3.0 : $first - [dict get $lead $row]}]
        foreach name [dict get $rows $row] {
            set shape [dict get $shapes $name]
            set ox [snapped [expr {$x - [dict get $shape left]}]]
            switch $direction {
                -1 { set oy [expr {$row_above_y - [dict get $shape bottom]}] }
                1  { set oy [expr {-[dict get $shape top]}] }
                0  {
                    lassign [dict get $shape plate] - low - high
                    set oy [expr {($stack_y + $row_above_y - $low - $high) / 2}]
                }
            }
            set oy [snapped $oy]
            if {$draw} {
                area 0 0 0 0
                getcell [dict get $shape cell] child 0 0 parent $ox $oy
                identify $name
            }
            set nodes [dict get $devices $name nodes]
            switch [dict get $shape kind] {
                mos {
                    set far [expr {[dict exists $far_ends $name] ? [dict get $far_ends $name] : {}}]
                    set points [wire_mos $nodes $shape $ox $oy [dict get $shape side] $far]
                }
                res { set points [wire_res $nodes $shape $ox $oy] }
                mim { set points [wire_mim $nodes $shape $ox $oy $direction] }
            }
            foreach point $points { lappend drops [concat $direction $point] }
            set x [expr {$x + [dict get $shape right] - [dict get $shape left] + $cell_gap}]
            set right [expr {max($right, $x - $cell_gap)}]
        }
    }
    return $drops
}

set stack_y 0.7
set track   [dict create]

tech lock *
set span [dict create]
foreach drop [place_rows 0 0] {
    lassign $drop direction net x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set span $net [list $x $x]
    }
}
tech unlock *

# ------------------------------------------------------------------------------
# Channel: metal 2 tracks, drops on metal 3 from above and metal 1 from below
# ------------------------------------------------------------------------------

# Nets whose spans lie apart share a track, the rails have their own. The
# outputs get their own tracks beside their row, so their drops stay short.
set track_ends {}
set track_of   [dict create]
foreach net [lsort -command {apply {{a b} {
        expr {[lindex [dict get $::span $a] 0] < [lindex [dict get $::span $b] 0] ? -1 : 1}
    }}} [dict keys $span]] {
    if {$net in $rails || $net in $near_below || $net in $near_above} continue
    set low [lindex [dict get $span $net] 0]
    set index 0
    while {$index < [llength $track_ends] && [lindex $track_ends $index] > $low - 1.4} {
        incr index
    }
    set high [lindex [dict get $span $net] 1]
    if {$index == [llength $track_ends]} { lappend track_ends $high } else { lset track_ends $index $high }
    dict set track_of $net $index
}

set shared [llength $track_ends]
dict for {net index} $track_of {
    dict set track_of $net [expr {$index + [llength $near_below]}]
}
foreach net $near_below {
    dict set track_of $net [lsearch $near_below $net]
    lappend track_ends [lindex [dict get $span $net] 1]
}
foreach net $near_above {
    dict set track_of $net [expr {$shared + [llength $near_below] + [lsearch $near_above $net]}]
    lappend track_ends [lindex [dict get $span $net] 1]
}

# Track heights, vss at the bottom and vdd at the top
set y [expr {$stack_y + 0.19 + $track_gap}]
set track [dict create vss [expr {$y + $rail_width / 2}]]
set y [expr {$y + $rail_width + $track_gap}]
dict for {net index} $track_of {
    dict set track $net [expr {$y + $index * ($track_width + $track_gap) + $track_width / 2}]
}
set y [expr {$y + [llength $track_ends] * ($track_width + $track_gap)}]
dict set track vdd [expr {$y + $rail_width / 2}]
set row_above_y [expr {$y + $rail_width + 0.6}]

# Drops
foreach drop [place_rows $row_above_y 1] {
    lassign $drop direction net x y
    set yt [dict get $track $net]
    if {$direction == 0} {
        via2 $x $yt
    } elseif {$direction < 0} {
        rect m3 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
        via2 $x $yt
    } else {
        rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $stack_y
        via2 $x $stack_y
        via1 $x $stack_y
        rect m1 [expr {$x - 0.13}] $stack_y [expr {$x + 0.13}] $yt
        via1 $x $yt
    }
}

# Tracks and labels
dict for {net yt} $track {
    lassign [dict get $span $net] low high
    set half [expr {($net in $rails ? $rail_width : $track_width) / 2}]
    rect m2 [expr {$low - 0.4}] [expr {$yt - $half}] [expr {$high + 0.4}] [expr {$yt + $half}]
    area [expr {$low - 0.3}] $yt [expr {$low - 0.3}] $yt
    label $net c m2
    if {$net in $ports} { port make }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "tia.tcl: [llength $placed] devices, [dict size $track] nets on [llength $track_ends] tracks and two rails, bbox [box values] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
