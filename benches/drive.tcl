# Drive bench

foreach part {function spice} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char $part.tcl]
}

namespace eval drive {
    variable loads_ff {4 16}
    variable ramp_ns 50.0
    variable first_window_ns 2.0e6
    variable window_factor 20.0
    variable settle_band 0.1
}

# Name an arc in messages
proc drive::arc_name {arc} {
    return [hadra::function::arc_name $arc]
}

# Expand the arcs into one instance per arc and output edge
proc drive::instances {model arcs} {
    return [hadra::function::edges $model $arcs drive]
}

# Return the nodes of one instance in port order
#
# Every output has a node of its own, and only the arc's output is loaded.
# supply is the node of VPWR and VPB and high that of side inputs at 1.
proc drive::nodes {ports model instance {supply vpwr} {high vpwr} {who drive}} {
    set tag [dict get $instance tag]
    lassign [dict get $instance arc] pin output sides sense
    set inputs [dict create]
    foreach name [dict get $model inputs] {
        dict set inputs $name 0
    }
    dict for {side level} $sides {
        dict set inputs $side [expr {$level ? $high : "0"}]
    }
    dict set inputs $pin in$tag
    return [hadra::spice::nodes $ports $model $supply $inputs out$tag $who]
}

# Read the port order of a cell from its netlist
proc drive::ports {netlist cell} {
    return [hadra::spice::ports $netlist $cell drive]
}

# Format a time in ns as seconds for ngspice
proc drive::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

# Return the time of the input edge in a window
#
# The edge comes a twentieth of the window after the start, so that the
# output can be read on its rail before the edge.
proc drive::edge_ns {window_ns} {
    return [expr {$window_ns / 20.0}]
}

# Write the deck for one window
#
# Each instance starts from the operating point with its input at the
# start level, and sees one input edge, so every inner node has settled
# before it. The loads are stepped with alterparam in one ngspice process.
proc drive::deck {path model ports instances vdd window_ns header netlist options} {
    variable loads_ff
    variable ramp_ns
    set cell [dict get $model module]
    set outputs [dict get $model outputs]
    set full_ramp [expr {$ramp_ns / 0.6}]
    set edge [edge_ns $window_ns]
    set stop [expr {$edge + $window_ns}]
    set half [expr {$vdd / 2.0}]

    set lines [list "* drive bench $cell" \
        ".include $header" ".include $options" ".include $netlist" \
        ".param cl=[lindex $loads_ff 0]f" "vsupply vpwr 0 $vdd"]
    foreach instance $instances {
        set tag [dict get $instance tag]
        set loaded [lsearch -exact $outputs [lindex [dict get $instance arc] 1]]
        set start [expr {[dict get $instance start] * $vdd}]
        set end [expr {$vdd - $start}]
        lappend lines "x$tag [join [nodes $ports $model $instance]] $cell"
        lappend lines [format "vin%s in%s 0 pwl(0 %g %s %g %s %g)" $tag $tag $start \
            [seconds $edge] $start [seconds [expr {$edge + $full_ramp}]] $end]
        lappend lines "cload$tag out${tag}_$loaded 0 {cl}"
    }

    lappend lines .control
    set index 0
    foreach load $loads_ff {
        lappend lines "alterparam cl = ${load}f" reset \
            "tran [seconds [expr {$window_ns / 2000.0}]] [seconds $stop]"
        foreach instance $instances {
            set tag [dict get $instance tag]
            set loaded [lsearch -exact $outputs [lindex [dict get $instance arc] 1]]
            set input_edge [expr {[dict get $instance start] ? "fall" : "rise"}]
            lappend lines "meas tran d${tag}_$index trig v(in$tag) val=$half $input_edge=1\
                targ v(out${tag}_$loaded) val=$half [dict get $instance edge]=1"
            for {set o 0} {$o < [llength $outputs]} {incr o} {
                lappend lines \
                    "meas tran v${tag}_${o}_before_$index find v(out${tag}_$o) at=[seconds [expr {0.999 * $edge}]]" \
                    "meas tran v${tag}_${o}_end_$index find v(out${tag}_$o) at=[seconds [expr {0.999 * $stop}]]"
            }
        }
        incr index
    }
    lappend lines .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the measures that ngspice printed
proc drive::read_measures {text} {
    return [hadra::spice::values $text]
}

# Return one measure, or fail
proc drive::measure {values name} {
    return [hadra::spice::value $values $name drive]
}

# Check that every output sits on its rail before the edge and at the end
proc drive::check_settled {values instances vdd} {
    variable settle_band
    variable loads_ff
    set band [expr {$settle_band * $vdd}]
    for {set index 0} {$index < [llength $loads_ff]} {incr index} {
        foreach instance $instances {
            set tag [dict get $instance tag]
            set edge [dict get $instance edge]
            set arc [dict get $instance arc]
            foreach point {before end} levels [list [dict get $instance before] [dict get $instance after]] \
                    when {{before the edge} {at the end of the window}} {
                set o 0
                dict for {output level} $levels {
                    set want [expr {$level * $vdd}]
                    set v [measure $values v${tag}_${o}_${point}_$index]
                    if {abs($v - $want) > $band} {
                        error [format "drive: arc %s (%s) has %s at %.3f V %s, not within %.3f V of %.2f V" \
                            [arc_name $arc] $edge $output $v $when $band $want]
                    }
                    incr o
                }
            }
        }
    }
}

# Reduce the measures to the bench's figures
#
# Delays are in seconds; the figures are in ns and ns/fF. Each figure is
# the worst over the arcs, and a slope at or below zero is refused.
proc drive::figures {values arcs} {
    variable loads_ff
    lassign $loads_ff small large
    set span [expr {double($large - $small)}]
    if {![llength $arcs]} {
        error "drive: no arcs to reduce"
    }
    set worst 0.0
    set slope(rise) {}
    set slope(fall) {}
    for {set k 0} {$k < [llength $arcs]} {incr k} {
        set name [arc_name [lindex $arcs $k]]
        foreach edge {rise fall} {
            set d0 [measure $values d${k}_${edge}_0]
            set d1 [measure $values d${k}_${edge}_1]
            if {$d0 <= 0 || $d1 <= 0} {
                error "drive: arc $name has a $edge delay that is not positive"
            }
            set worst [expr {max($worst, $d0 * 1e9)}]
            set value [expr {($d1 - $d0) * 1e9 / $span}]
            if {$value <= 0} {
                error [format "drive: arc %s has a %s slope of %.4g ns/fF, not above zero" $name $edge $value]
            }
            lappend slope($edge) $value
        }
    }
    return [dict create delay_ns $worst \
        slope_rise_ns_per_ff [tcl::mathfunc::max {*}$slope(rise)] \
        slope_fall_ns_per_ff [tcl::mathfunc::max {*}$slope(fall)]]
}

# Run ngspice on one window and return its measures
proc drive::simulate {folder model ports instances vdd window_ns header netlist options} {
    set deck [file join $folder drive_[expr {round($window_ns)}].sp]
    deck $deck $model $ports $instances $vdd $window_ns $header $netlist $options
    return [read_measures [hadra::spice::run $deck drive]]
}

# Return the window for a second run, or nothing when the first fits
#
# A window fits from window_factor to twice window_factor times the
# slowest delay.
proc drive::next_window {window_ns slowest_ns} {
    variable window_factor
    foreach {name value} [list window $window_ns "slowest delay" $slowest_ns] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "drive: $name '$value' is not a positive number"
        }
    }
    if {$window_ns < $window_factor * $slowest_ns || $window_ns > 2 * $window_factor * $slowest_ns} {
        return [expr {$window_factor * $slowest_ns}]
    }
    return ""
}

# Measure the load slopes of one cell
#
# Measures once with a long window, then again in a window sized from the
# slowest delay when the first does not fit. A window has 2000 time steps,
# and the 1 us steps of the first window at tt put the load slopes a third
# high. Returns the figures with window_ns added.
proc drive::run {folder model netlist header vdd options} {
    variable first_window_ns
    set cell [dict get $model module]
    set arcs [hadra::function::arcs $model]
    if {![llength $arcs]} {
        error "drive: the model of $cell has no arcs"
    }
    set instances [instances $model $arcs]
    set ports [ports $netlist $cell]

    set window $first_window_ns
    puts "drive: $cell, [llength $arcs] arcs, window $window ns"
    set values [simulate $folder $model $ports $instances $vdd $window $header $netlist $options]
    set result [figures $values $arcs]
    set slowest [expr {[dict get $result delay_ns] + 12 * max([dict get $result slope_rise_ns_per_ff], \
        [dict get $result slope_fall_ns_per_ff])}]
    set next [next_window $window $slowest]
    if {$next ne ""} {
        set window $next
        puts "drive: window unfit for a $slowest ns delay, again with $window ns"
        set values [simulate $folder $model $ports $instances $vdd $window $header $netlist $options]
        set result [figures $values $arcs]
    }
    check_settled $values $instances $vdd
    return [dict replace $result window_ns $window]
}

# Run the bench under sign-off
#
# Sign-off runs `tclsh benches/drive.tcl CELL` once per corner, with the
# SIGNOFF_ variables that name the header, the netlist and the run folder.
# The arcs come from the cell's Verilog model.
proc drive::main {} {
    foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($var)]} {
            error "drive: $var is not set; run the bench through signoff"
        }
    }
    if {[llength $::argv] != 1} {
        error "drive: usage: tclsh benches/drive.tcl CELL"
    }
    set cell [lindex $::argv 0]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set options [file join $root char options.spice]
    set vdd $::env(SIGNOFF_VDD)
    set netlist $::env(SIGNOFF_NETLIST)
    set header $::env(SIGNOFF_HEADER)
    set folder [file normalize $::env(SIGNOFF_DIR)]

    puts "drive: $cell at $::env(SIGNOFF_CORNER)"
    set model [hadra::function::cell_model $root $cell drive]
    set result [run $folder $model $netlist $header $vdd $options]

    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {drive::main} message]} {
        puts stderr $message
        exit 1
    }
}
