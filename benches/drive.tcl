# Drive bench

namespace eval drive {
    variable loads_ff {4 16}
    variable ramp_ns 50.0
    variable first_window_ns 2.0e6
    variable window_factor 20.0
    variable settle_band 0.1
}

# Return the arcs of a two-input XOR-type cell
#
# Each arc is {pin side side_value sense}: the pin that toggles, the other
# input, its level, and whether X follows the pin (positive) or not.
proc drive::arcs {function} {
    switch -- $function {
        xor2 {
            return {
                {A B 0 positive} {A B 1 negative}
                {B A 0 positive} {B A 1 negative}
            }
        }
    }
    error "drive: no arcs known for function $function"
}

# Return the function of a cell from its name
proc drive::function_of {cell} {
    if {[regexp {^hadra_(xor2)_[0-9]+$} $cell -> function]} {
        return $function
    }
    error "drive: cell $cell has no known function"
}

# Read the port order of a cell from its netlist
proc drive::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "drive: cannot read netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "drive: netlist $netlist has no subckt $cell"
}

# Format a time in ns as seconds for ngspice
proc drive::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

# Write the deck for one window
proc drive::deck {path cell ports arcs vdd window_ns header netlist options} {
    variable loads_ff
    variable ramp_ns
    set full_ramp [expr {$ramp_ns / 0.6}]
    set t1 $window_ns
    set t2 [expr {2 * $window_ns}]
    set stop [expr {3 * $window_ns}]
    set half [expr {$vdd / 2.0}]

    set lines [list "* drive bench $cell" \
        ".include $header" ".include $options" ".include $netlist" \
        ".param cl=[lindex $loads_ff 0]f" "vsupply vpwr 0 $vdd"]
    set k 0
    foreach arc $arcs {
        lassign $arc pin side level sense
        set nodes {}
        foreach port $ports {
            switch -- $port {
                VPWR - VPB {lappend nodes vpwr}
                VGND - VNB {lappend nodes 0}
                X {lappend nodes out$k}
                default {
                    if {$port eq $pin} {
                        lappend nodes in$k
                    } elseif {$port eq $side} {
                        lappend nodes side$k
                    } else {
                        error "drive: port $port of $cell has no role"
                    }
                }
            }
        }
        lappend lines "x$k [join $nodes] $cell"
        lappend lines [format "vin%d in%d 0 pwl(0 0 %s 0 %s %g %s %g %s 0)" $k $k \
            [seconds $t1] [seconds [expr {$t1 + $full_ramp}]] $vdd \
            [seconds $t2] $vdd [seconds [expr {$t2 + $full_ramp}]]]
        lappend lines "vside$k side$k 0 [expr {$level ? $vdd : 0}]"
        lappend lines "cload$k out$k 0 {cl}"
        incr k
    }

    lappend lines .control
    set index 0
    foreach load $loads_ff {
        lappend lines "alterparam cl = ${load}f" reset \
            "tran [seconds [expr {$window_ns / 2000.0}]] [seconds $stop]"
        for {set k 0} {$k < [llength $arcs]} {incr k} {
            set sense [lindex $arcs $k 3]
            set first [expr {$sense eq "positive" ? "rise" : "fall"}]
            set second [expr {$sense eq "positive" ? "fall" : "rise"}]
            lappend lines \
                "meas tran d${k}_${first}_$index trig v(in$k) val=$half rise=1 targ v(out$k) val=$half $first=1" \
                "meas tran d${k}_${second}_$index trig v(in$k) val=$half fall=1 targ v(out$k) val=$half $second=1" \
                "meas tran v${k}_a_$index find v(out$k) at=[seconds [expr {0.999 * $t1}]]" \
                "meas tran v${k}_b_$index find v(out$k) at=[seconds [expr {0.999 * $t2}]]" \
                "meas tran v${k}_c_$index find v(out$k) at=[seconds [expr {0.999 * $stop}]]"
        }
        incr index
    }
    lappend lines .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the measures that ngspice printed
#
# Returns a dict of name to value. A measure that ngspice reports as
# failed, or prints as nan or inf, is left out, so that the caller finds it
# missing.
proc drive::read_measures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
                dict set values $name $value
            }
        }
    }
    return $values
}

# Return one measure, or fail
proc drive::measure {values name} {
    if {![dict exists $values $name]} {
        error "drive: measure $name is missing from the ngspice output"
    }
    return [dict get $values $name]
}

# Check that every output settled within the band before each edge
proc drive::check_settled {values arcs vdd} {
    variable settle_band
    variable loads_ff
    set band [expr {$settle_band * $vdd}]
    for {set index 0} {$index < [llength $loads_ff]} {incr index} {
        for {set k 0} {$k < [llength $arcs]} {incr k} {
            lassign [lindex $arcs $k] pin side level sense
            set low [expr {$sense eq "positive" ? 0.0 : $vdd}]
            set high [expr {$vdd - $low}]
            foreach point {a b c} want [list $low $high $low] {
                set v [measure $values v${k}_${point}_$index]
                if {abs($v - $want) > $band} {
                    error [format "drive: arc %s with %s=%s has %.3f V before edge %s, not within %.3f V of %.2f V" \
                        $pin $side $level $v $point $band $want]
                }
            }
        }
    }
}

# Reduce the measures to the bench's figures
#
# Delays are in seconds; the figures are in ns and ns/fF. Each figure is
# the worst over the arcs.
proc drive::figures {values arcs} {
    variable loads_ff
    lassign $loads_ff small large
    set span [expr {double($large - $small)}]
    set worst 0.0
    set slope(rise) {}
    set slope(fall) {}
    for {set k 0} {$k < [llength $arcs]} {incr k} {
        foreach edge {rise fall} {
            set d0 [measure $values d${k}_${edge}_0]
            set d1 [measure $values d${k}_${edge}_1]
            if {$d0 <= 0 || $d1 <= 0} {
                error "drive: arc $k $edge has a delay that is not positive"
            }
            set worst [expr {max($worst, $d0 * 1e9)}]
            lappend slope($edge) [expr {($d1 - $d0) * 1e9 / $span}]
        }
    }
    return [dict create delay_ns $worst \
        slope_rise_ns_per_ff [tcl::mathfunc::max {*}$slope(rise)] \
        slope_fall_ns_per_ff [tcl::mathfunc::max {*}$slope(fall)]]
}

# Run ngspice on one window and return its measures
proc drive::simulate {folder cell ports arcs vdd window_ns header netlist options} {
    set deck [file join $folder drive_[expr {round($window_ns)}].sp]
    deck $deck $cell $ports $arcs $vdd $window_ns $header $netlist $options
    if {[catch {exec ngspice -b $deck 2>@1} output status]} {
        set code [dict get $status -errorcode]
        if {[lindex $code 0] in {CHILDKILLED CHILDSUSP}} {
            error "drive: ngspice was stopped by [lindex $code 2] on $deck"
        }
        if {![regexp {Simulation executed|No. of Data Rows} $output]} {
            error "drive: ngspice failed on $deck: [string range $output end-400 end]"
        }
    }
    set channel [open $deck.log w]
    puts $channel $output
    close $channel
    return [read_measures $output]
}

# Run the bench under sign-off
#
# Sign-off runs `tclsh benches/drive.tcl CELL` once per corner, with the
# SIGNOFF_ variables that name the header, the netlist and the run folder.
proc drive::main {} {
    variable first_window_ns
    variable window_factor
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
    set ports [ports $::env(SIGNOFF_NETLIST) $cell]
    set arcs [arcs [function_of $cell]]

    # measure once with a long window, then again in a window sized from
    # the slowest delay when the first was shorter than window_factor delays
    # or over twice as long; a window has 2000 time steps, and the 1 us
    # steps of the first window at tt put the load slopes a third high
    set window $first_window_ns
    puts "drive: $cell at $::env(SIGNOFF_CORNER), window $window ns"
    set values [simulate $::env(SIGNOFF_DIR) $cell $ports $arcs $vdd $window \
        $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $options]
    set result [figures $values $arcs]
    set slowest [expr {[dict get $result delay_ns] + 12 * max([dict get $result slope_rise_ns_per_ff], \
        [dict get $result slope_fall_ns_per_ff])}]
    if {$window < $window_factor * $slowest || $window > 2 * $window_factor * $slowest} {
        set window [expr {$window_factor * $slowest}]
        puts "drive: window unfit for a $slowest ns delay, again with $window ns"
        set values [simulate $::env(SIGNOFF_DIR) $cell $ports $arcs $vdd $window \
            $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $options]
        set result [figures $values $arcs]
    }
    check_settled $values $arcs $vdd

    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "window_ns = %.6g" $window]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {drive::main} message]} {
        puts stderr $message
        exit 1
    }
}
