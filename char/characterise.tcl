# Cell characterisation

foreach part {function spice corner liberty} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval hadra::char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable least_load_ff 1.0
    variable probe_load_ff 16.0
    variable fanout 8
    variable wire_ff_per_fanout 1.0
    variable points 5
    variable first_window_ns 2.0e6
    variable window_factor 20.0
    variable window_tries 3

    # Step a two-thousandth of the window. At a thousandth the X rise of
    # the AND-OR stand-in in tests/char.test, which draws about 5.04 fJ of
    # which 5 fJ is its load's C V2, came out 5.5 % under its check deck,
    # and at a two-thousandth 2.0 % under. It made the lib stage 168 s on
    # two cores against 98 s, and moved no xor2 delay by more than 0.1 %
    # or slew by more than 1.0 %.
    variable steps_per_window 2000

    variable settle_band 0.1
    variable ramp_per_slew [expr {1.0 / 0.6}]

    # the sizing loop's input drive: a minimum inverter fed by a 50 ns
    # ramp, into 4 fF on every output
    variable loop_driver {
        ".subckt hadra_loop_inv in out vpwr"
        "xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
        "xp out in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"
        ".ends hadra_loop_inv"
    }
    variable loop_input_slew_ns 50.0

    # A cell with more input states than this takes its leakage in an
    # ngspice process of its own. Every leakage instance stays in the
    # circuit through the transients of its deck, and with the 256 states
    # of hadra_rq3_1 the first probe ran 14 minutes in 5 GB.
    variable most_states_together 16
    variable loop_load_ff 4.0

    # Start the slew index 2 % under the least pin slew of the loop's
    # drive. The loop's bench gives the same pins slews up to 2 % apart
    # from this deck's (loop_runs-3.9), and on hadra_lingh_1 its 13.19998
    # ns fell under an index rounded down from this deck's 13.20 ns.
    variable driver_margin 0.98
}

# Corners

# Read the corners of the specification
#
# Returns a list of dicts of name, process, vdd and temp, from the
# [[corner]] tables of a TOML file. Keys other than these and lib are
# refused, and so is any line that does not parse.
proc hadra::char::read_corners {path} {
    if {![file isfile $path]} {
        error "char: $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set corner ""
    set number 0
    foreach line $lines {
        incr number
        regsub {\s*#.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            # refuse a table line with unmatched brackets, which would
            # otherwise drop the corner under it without a word
            if {![regexp {^(\[\[[\w.]+\]\]|\[[\w.]+\])$} $line]} {
                error "char: $path:$number: cannot read '$line'"
            }
            if {$corner ne ""} {
                lappend corners [finish_corner $corner $path]
            }
            set corner [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$corner eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "char: $path:$number: cannot read '$line'"
        }
        switch -- $key {
            name - process {
                if {![regexp {^"(\w+)"$} $value -> text]} {
                    error "char: $path:$number: $key is not a quoted word"
                }
                dict set corner $key $text
            }
            vdd - temp {
                if {![string is double -strict $value]} {
                    error "char: $path:$number: $key '$value' is not a number"
                }
                dict set corner $key $value
            }
            lib {}
            default {
                error "char: $path:$number: unknown corner key $key"
            }
        }
    }
    if {$corner ne ""} {
        lappend corners [finish_corner $corner $path]
    }
    if {![llength $corners]} {
        error "char: $path has no corner"
    }
    return $corners
}

# Check that a corner has every key
proc hadra::char::finish_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "char: $path:[dict get $corner line]: corner has no $key"
        }
    }
    return [dict remove $corner line]
}

# Return the cells that have outputs, one for each folder under cells/
proc hadra::char::logic_cells {} {
    variable root
    set found {}
    foreach folder [lsort [glob -nocomplain -types d -directory [file join $root cells] *]] {
        set cell [file tail $folder]
        set model [hadra::function::read_model [file join $folder $cell.v]]
        if {[llength [dict get $model outputs]]} {
            lappend found $cell
        }
    }
    return $found
}

# Side states

# Group the arcs by input, output and sense
#
# Returns a dict of "pin output sense" to the list of arcs, one for each
# side state that lets the input control the output.
proc hadra::char::arc_groups {arcs} {
    set groups [dict create]
    foreach arc $arcs {
        lassign $arc pin output sides sense
        dict lappend groups [list $pin $output $sense] $arc
    }
    return $groups
}

# Pick the slowest side state of each group and edge
#
# delays is a dict of arc to a dict of edge to delay. Returns a dict of
# "pin output sense edge" to the arc with the longest delay on that edge;
# the first of equal delays is kept.
proc hadra::char::slowest {groups delays} {
    set chosen [dict create]
    dict for {key arcs} $groups {
        foreach edge {rise fall} {
            set best ""
            foreach arc $arcs {
                if {![dict exists $delays $arc $edge]} {
                    error "char: no $edge delay for arc [hadra::function::arc_name $arc]"
                }
                set delay [dict get $delays $arc $edge]
                if {![string is double -strict $delay] || [regexp -nocase {nan|inf} $delay] || $delay <= 0} {
                    error "char: arc [hadra::function::arc_name $arc] has a $edge delay '$delay', not a number above zero"
                }
                if {$best eq "" || $delay > $longest} {
                    set best $arc
                    set longest $delay
                }
            }
            dict set chosen [list {*}$key $edge] $best
        }
    }
    return $chosen
}

# Grids

# Round to three significant digits
proc hadra::char::round3 {value} {
    return [expr {double([format %.3g $value])}]
}

# Round down to three significant digits
proc hadra::char::round3_down {value} {
    set rounded [round3 $value]
    if {$rounded > $value} {
        set unit [expr {10.0 ** (floor(log10($value)) - 2)}]
        set rounded [round3 [expr {$rounded - $unit}]]
    }
    return $rounded
}

# Return n points from low to high in equal ratios
#
# The first point is rounded down, so that it never lies above low.
proc hadra::char::geometric {low high count} {
    if {!($low > 0) || !($high > $low)} {
        error "char: a grid needs 0 < low < high, not $low to $high"
    }
    set points [list [round3_down $low]]
    for {set k 1} {$k < $count} {incr k} {
        lappend points [round3 [expr {$low * pow($high / $low, double($k) / ($count - 1))}]]
    }
    return $points
}

# Set the grids of one corner from the probes of every cell
#
# Loads run from the least load to a fanout of eight of the largest input
# with its wire. Slews run from the fastest output slew that a cell gives
# at the least load, driven by its own slew, or 2 % under the least pin
# slew of the sizing loop's drive where that is faster, to the slowest
# output slew at the largest load. Returns a dict of slews_ns and
# loads_ff.
proc hadra::char::grid {probes} {
    variable driver_margin
    variable least_load_ff
    variable fanout
    variable wire_ff_per_fanout
    variable points
    if {![dict size $probes]} {
        error "char: no probe to set a grid from"
    }
    set largest_input 0.0
    dict for {cell probe} $probes {
        dict for {pin capacitance} [dict get $probe input_ff] {
            set largest_input [expr {max($largest_input, $capacitance)}]
        }
    }
    if {$largest_input <= 0} {
        error "char: no input capacitance above zero in the probes"
    }
    set most_load [expr {$fanout * ($largest_input + $wire_ff_per_fanout)}]

    set fastest ""
    set slowest ""
    dict for {cell probe} $probes {
        foreach {tag edges} [dict get $probe slews] {
            lassign $edges least_slew slope
            if {$fastest eq "" || $least_slew < $fastest} {
                set fastest $least_slew
            }
            set heavy [expr {$least_slew + $slope * ($most_load - $least_load_ff)}]
            if {$slowest eq "" || $heavy > $slowest} {
                set slowest $heavy
            }
        }
    }
    dict for {cell probe} $probes {
        if {![dict exists $probe driver_ns]} {
            error "char: the probe of $cell has no pin slew of the loop's drive"
        }
        set driver_ns [dict get $probe driver_ns]
        if {![string is double -strict $driver_ns] || !($driver_ns > 0)} {
            error "char: the loop's pin slew '$driver_ns' of $cell is not a time above zero"
        }
        set fastest [expr {min($fastest, $driver_margin * $driver_ns)}]
    }
    return [dict create slews_ns [geometric $fastest $slowest $points] \
        loads_ff [geometric $least_load_ff $most_load $points]]
}

# Return the least slew that the sizing loop's drive gives a cell's pins
#
# Every instance of the cell's arcs drives its pin through the loop's
# inverter from the loop's ramp, with the other inputs on their levels
# and the loop's load on every output. Returns a dict of slew_ns (the
# least 20 to 80 % slew at a pin), arc (the instance that gives it) and
# runs (the count of ngspice runs). The first window is window_ns when
# given.
proc hadra::char::driver_slew {setup folder {window_ns ""}} {
    variable loop_driver
    variable loop_input_slew_ns
    variable loop_load_ff
    variable first_window_ns
    variable window_tries
    variable window_factor
    variable steps_per_window
    variable ramp_per_slew
    set model [dict get $setup model]
    set ports [dict get $setup ports]
    set vdd [dict get $setup vdd]
    set cell [dict get $model module]
    set instances [hadra::function::edges $model [hadra::function::arcs $model] char]
    set outputs [dict get $model outputs]
    set ramp [expr {$loop_input_slew_ns * $ramp_per_slew}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]

    # find a window that holds the slowest pin edge
    set window [expr {$window_ns eq "" ? $first_window_ns : $window_ns}]
    for {set try 1} {1} {incr try} {
        set lines [list "* sizing loop's drive of $cell" ".include [dict get $setup header]" \
            ".include [dict get $setup options]" ".include [dict get $setup netlist]" \
            ".option method=gear chgtol=1e-16 trtol=0.15" {*}$loop_driver "vhigh high 0 $vdd"]
        set edge [expr {$window / 50.0}]
        set measures {}
        foreach instance $instances {
            set tag [dict get $instance tag]
            set pin [lindex [dict get $instance arc] 0]
            set start [expr {(1 - [dict get $instance start]) * $vdd}]
            set end [expr {$vdd - $start}]
            lappend lines "vdd_$tag supply_$tag 0 $vdd" "vinv_$tag drivers_$tag 0 $vdd" \
                [format "vdrive_%s drive_%s 0 pwl(0 %g %s %g %s %g)" $tag $tag $start [seconds $edge] $start \
                    [seconds [expr {$edge + $ramp}]] $end] \
                "xinv_$tag drive_$tag in_$tag drivers_$tag hadra_loop_inv" \
                "x_$tag [join [nodes $ports $model $tag $pin [levels $model $instance]]] $cell"
            for {set o 0} {$o < [llength $outputs]} {incr o} {
                lappend lines "cl_${tag}_$o out_${tag}_$o 0 ${loop_load_ff}f"
            }
            set pin_edge [expr {[dict get $instance start] ? "fall" : "rise"}]
            lassign [expr {$pin_edge eq "rise" ? [list $low $high] : [list $high $low]}] first second
            lappend measures "meas tran s_$tag trig v(in_$tag) val=$first $pin_edge=1 targ v(in_$tag) val=$second $pin_edge=1"
        }
        set step [seconds [expr {$window / $steps_per_window}]]
        lappend lines .control "tran $step [seconds $window] 0 $step" {*}$measures quit .endc .end
        set path [file join $folder $cell.driver$try.sp]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        set values [hadra::spice::values [hadra::spice::run $path char]]

        set least ""
        set slowest 0.0
        foreach instance $instances {
            set slew [expr {[hadra::spice::value $values s_[dict get $instance tag] char] * 1e9}]
            if {!($slew > 0)} {
                error "char: the loop's drive of $cell gives a pin slew of $slew ns"
            }
            if {$least eq "" || $slew < [lindex $least 0]} {
                set least [list $slew "[hadra::function::arc_name [dict get $instance arc]] ([dict get $instance edge])"]
            }
            set slowest [expr {max($slowest, $slew)}]
        }

        # keep a window of 20 to 80 times the ramp and the slowest slew
        set edge_ns [expr {$ramp + $slowest}]
        if {$window >= $window_factor * $edge_ns && $window <= 4 * $window_factor * $edge_ns} {
            return [dict create slew_ns [lindex $least 0] arc [lindex $least 1] runs $try]
        }
        if {$try == $window_tries} {
            error "char: the loop's drive of $cell at [dict get $setup corner] fits no window after $try tries"
        }
        set window [expr {2 * $window_factor * $edge_ns}]
    }
}

# Energy

# Return the internal energy of an input edge over every output
#
# before and after give the level of every output of the instance around
# the edge. The supply charges the load of each output that rises, so the
# C V2 of each of those loads comes off. attribute shares what is left
# among the outputs that switch. energy is in J, load in F.
proc hadra::char::internal_energy {energy load vdd before after} {
    if {![string is double -strict $energy] || [regexp -nocase {nan|inf} $energy]} {
        error "char: supply energy '$energy' is not a number"
    }
    if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
        error "char: outputs before the edge ([dict keys $before]) are not those after it ([dict keys $after])"
    }
    set rose 0
    set switched 0
    dict for {output level} $before {
        set next [dict get $after $output]
        foreach value [list $level $next] {
            if {$value ni {0 1}} {
                error "char: output $output has the level '$value', not 0 or 1"
            }
        }
        if {$level != $next} {
            incr switched
            incr rose $next
        }
    }
    if {!$switched} {
        error "char: no output switches on the edge"
    }
    return [expr {$energy - $rose * $load * $vdd * $vdd}]
}

# Attribute the internal energy of each input edge to the outputs it moves
#
# A tool adds the entries of every output that switches on an input edge,
# so those entries must add up to the edge's energy in each side state
# that was measured. tables hold each chosen instance's internal energy
# over every output (field 2, in J). An instance that moves its own output
# alone keeps its energy. Where it moves others too, each other output
# whose chosen instance of the same input, sense and edge moved it alone
# has that instance's energy taken off, and what is left is shared
# equally between the instance's own output and the other outputs that
# were never measured alone. Returns a dict of {arc edge} to rows of
# entries in J.
#
# An entry can come out below zero, where the other outputs cost more
# alone than this edge draws beyond them. Liberty allows a negative
# internal energy, and the kit's own libraries hold many.
proc hadra::char::attribute {model chosen tables} {
    set cell [dict get $model module]
    lassign [chosen_instances $model $chosen] instances keys

    # list the outputs that each chosen instance moves
    set found [dict create]
    foreach instance $instances key $keys {
        lassign [dict get $instance arc] pin output sides sense
        set edge [dict get $instance edge]
        if {![dict exists $tables $key]} {
            error "char: no $edge table for arc [hadra::function::arc_name [dict get $instance arc]] of $cell"
        }
        set switched [dict create]
        dict for {name level} [dict get $instance before] {
            if {$level != [dict get $instance after $name]} {
                dict set switched $name [expr {$level ? "fall" : "rise"}]
            }
        }
        dict set found [list $pin $output $sense $edge] [dict create key $key switched $switched \
            rows [lmap row [dict get $tables $key] {lmap figure $row {lindex $figure 2}}]]
    }

    # take off each other output measured alone, and share the rest
    set entries [dict create]
    dict for {group item} $found {
        lassign $group pin output sense edge
        set input_rises [expr {($edge eq "rise") == ($sense eq "positive")}]
        set rows [dict get $item rows]
        set sharing 1
        dict for {other other_edge} [dict get $item switched] {
            if {$other eq $output} {
                continue
            }
            set other_sense [expr {($other_edge eq "rise") == $input_rises ? "positive" : "negative"}]
            set other_group [list $pin $other $other_sense $other_edge]
            if {![dict exists $found $other_group]} {
                error "char: no side state is chosen for $pin to $other, $other_sense, $other_edge"
            }
            set alone [dict get $found $other_group]
            if {[dict keys [dict get $alone switched]] ne [list $other]} {
                incr sharing
                continue
            }
            set rows [subtract_table $rows [dict get $alone rows] $cell]
        }
        dict set entries [dict get $item key] [lmap row $rows {
            lmap value $row {expr {$value / $sharing}}
        }]
    }
    return $entries
}

# Subtract one table from another of the same shape
proc hadra::char::subtract_table {first second cell} {
    set shape [lmap row $first {llength $row}]
    if {$shape ne [lmap row $second {llength $row}]} {
        error "char: energy tables of $cell have the shapes {$shape} and {[lmap row $second {llength $row}]}"
    }
    return [lmap row $first other $second {
        lmap value $row taken $other {expr {$value - $taken}}
    }]
}

# Decks

# Return the nodes of one instance in port order
#
# Each instance has its own supply node, so that its energy can be read
# apart. Side inputs at 1 hang on a shared high node and the inputs that
# are not named on 0.
proc hadra::char::nodes {ports model tag pin levels} {
    set inputs [dict create]
    dict for {name level} $levels {
        dict set inputs $name [expr {$level ? "high" : "0"}]
    }
    dict set inputs $pin in_$tag
    return [hadra::spice::nodes $ports $model supply_$tag $inputs out_$tag char]
}

# Return the input levels before an edge of one instance
proc hadra::char::levels {model instance} {
    lassign [dict get $instance arc] pin output sides sense
    set levels [dict create]
    foreach name [dict get $model inputs] {
        dict set levels $name 0
    }
    return [dict replace [dict merge $levels $sides] $pin [dict get $instance start]]
}

# Write the lines that hold the instances
proc hadra::char::instance_lines {model ports instances vdd} {
    set cell [dict get $model module]
    set outputs [dict get $model outputs]
    set lines {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        set pin [lindex [dict get $instance arc] 0]
        set start [expr {[dict get $instance start] * $vdd}]
        lappend lines "vdd_$tag supply_$tag 0 $vdd" \
            "x_$tag [join [nodes $ports $model $tag $pin [levels $model $instance]]] $cell" \
            "vin_$tag in_$tag 0 pwl(0 $start 1 $start)"
        for {set o 0} {$o < [llength $outputs]} {incr o} {
            lappend lines "cl_${tag}_$o out_${tag}_$o 0 1f"
        }
    }
    return $lines
}

# Write the leakage decks of a cell with many input states
#
# Each deck holds one instance for each of at most most_states_together
# states, as leakage_lines writes them, and reads them at one operating
# point. ngspice read 64 instances of hadra_rq3_1 in 41 s and 128 in
# 174 s. At ss and -40 C that cell leaks about 5e-16 W a state, and with
# ngspice's abstol of 1e-12 A and vntol of 1e-6 V eight of the states of
# one deck came out near -7e-14 W; abstol 1e-21 A and vntol 1e-12 V gave
# every state above zero, in 17 s a deck against 4 s.
# Returns the paths of the decks, stem_0.sp and on.
proc hadra::char::leakage_decks {stem model ports vdd header netlist options} {
    variable most_states_together
    set cell [dict get $model module]
    set count [llength [hadra::function::states [dict get $model inputs]]]
    set decks {}
    for {set first 0} {$first < $count} {incr first $most_states_together} {
        set last [expr {min($count, $first + $most_states_together) - 1}]
        set lines [list "* leakage of $cell, states $first to $last" ".include $header" ".include $options" \
            ".include $netlist" ".option abstol=1e-21 vntol=1e-12" \
            {*}[leakage_lines $model $ports $vdd $first $last] .control op]
        for {set k $first} {$k <= $last} {incr k} {
            lappend lines "let leak_$k = -$vdd * (i(vleak_$k) + i(vlh_$k))" "print leak_$k"
        }
        lappend lines quit .endc .end
        set path ${stem}_[llength $decks].sp
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        lappend decks $path
    }
    return $decks
}

# Run the leakage decks of a cell with many input states and return their values
proc hadra::char::leakage_values {stem model ports vdd header netlist options who} {
    set values [dict create]
    foreach deck [leakage_decks $stem $model $ports $vdd $header $netlist $options] {
        set values [dict merge $values [hadra::spice::values [hadra::spice::run $deck $who]]]
    }
    return $values
}

# Write the lines that hold one instance per input state, for leakage
#
# first and last bound the states, counted from zero, by default all.
proc hadra::char::leakage_lines {model ports vdd {first 0} {last end}} {
    set cell [dict get $model module]
    set lines {}
    set k $first
    foreach state [lrange [hadra::function::states [dict get $model inputs]] $first $last] {
        set inputs [dict create]
        dict for {name level} $state {
            dict set inputs $name [expr {$level ? "leak_high_$k" : "0"}]
        }
        set nodes [hadra::spice::nodes $ports $model leak_supply_$k $inputs leak_out_$k char]
        lappend lines "vleak_$k leak_supply_$k 0 $vdd" "vlh_$k leak_high_$k 0 $vdd" \
            "xleak_$k [join $nodes] $cell"
        incr k
    }
    return $lines
}

# Format seconds for ngspice
proc hadra::char::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

# Write the control lines of one transient
#
# point is a dict of slew_ns, load_ff and window_ns, and name the suffix
# of its measures. The input edge starts a fiftieth of the window in.
proc hadra::char::transient_lines {model instances vdd point name} {
    variable ramp_per_slew
    variable steps_per_window
    set outputs [dict get $model outputs]
    set window [dict get $point window_ns]
    set ramp [expr {[dict get $point slew_ns] * $ramp_per_slew}]
    set edge [expr {$window / 50.0}]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set lines {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        set start [expr {[dict get $instance start] * $vdd}]
        set end [expr {$vdd - $start}]
        lappend lines [format "alter @vin_%s\[pwl\] = \[ 0 %g %s %g %s %g %s %g \]" $tag $start \
            [seconds $edge] $start [seconds [expr {$edge + $ramp}]] $end [seconds [expr {2 * $window}]] $end]
        for {set o 0} {$o < [llength $outputs]} {incr o} {
            lappend lines "alter cl_${tag}_$o = [format %.6e [expr {[dict get $point load_ff] * 1e-15}]]"
        }
    }
    set step [seconds [expr {$window / $steps_per_window}]]
    lappend lines "tran $step [seconds $window] 0 $step"

    set stop [seconds [expr {0.9999 * $window}]]
    foreach instance $instances {
        set tag [dict get $instance tag]
        set edge_name [dict get $instance edge]
        set output [lsearch -exact $outputs [lindex [dict get $instance arc] 1]]
        set out "v(out_${tag}_$output)"
        set input_edge [expr {[dict get $instance start] ? "fall" : "rise"}]
        lassign [expr {$edge_name eq "rise" ? [list $low $high] : [list $high $low]}] first second
        lappend lines \
            "meas tran d_${tag}_$name trig v(in_$tag) val=$half $input_edge=1 targ $out val=$half $edge_name=1" \
            "meas tran s_${tag}_$name trig $out val=$first $edge_name=1 targ $out val=$second $edge_name=1" \
            "meas tran q_${tag}_$name integ i(vdd_$tag) from=0 to=$stop" \
            "meas tran ie_${tag}_$name find i(vdd_$tag) at=$stop" \
            "meas tran qi_${tag}_$name integ i(vin_$tag) from=0 to=$stop" \
            "meas tran ii_${tag}_$name find i(vin_$tag) at=$stop"

        # read every output before the edge and at the end
        set k 0
        foreach other [dict keys [dict get $instance before]] {
            set node "v(out_${tag}_[lsearch -exact $outputs $other])"
            lappend lines "meas tran vb_${tag}_${k}_$name find $node at=[seconds [expr {0.99 * $edge}]]" \
                "meas tran ve_${tag}_${k}_$name find $node at=$stop"
            incr k
        }
    }
    lappend lines "destroy all"
    return $lines
}

# Write a whole deck
#
# points is a list of {name point}; leakage adds the operating point of
# every input state ahead of the transients. The transients take gear
# integration with a truncation tolerance of 0.15, because with ngspice's
# default of 7 the output slews of hadra_xor2_2 came out 6 to 11 % long.
# A reltol tighter than the default made the ss operating points fail
# to converge and fall back on a transient that left outputs off their
# rails.
proc hadra::char::deck {path model ports instances vdd header netlist options points leakage} {
    set cell [dict get $model module]
    set lines [list "* characterisation of $cell" ".include $header" ".include $options" \
        ".include $netlist" ".option method=gear chgtol=1e-16 trtol=0.15" "vhigh high 0 $vdd"]
    lappend lines {*}[instance_lines $model $ports $instances $vdd]
    if {$leakage} {
        lappend lines {*}[leakage_lines $model $ports $vdd]
    }
    lappend lines .control
    if {$leakage} {
        lappend lines op
        set count [llength [hadra::function::states [dict get $model inputs]]]
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "let leak_$k = -$vdd * (i(vleak_$k) + i(vlh_$k))" "print leak_$k"
        }
        lappend lines "destroy all"
    }
    foreach {name point} $points {
        lappend lines {*}[transient_lines $model $instances $vdd $point $name]
    }
    lappend lines quit .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Results

# Reduce the measures of one transient to figures of each instance
#
# Returns a dict of tag to a dict of delay_ns, slew_ns, energy_j (from
# the supply, less the standing current), internal_j (the internal energy
# of the edge over every output, from internal_energy) and input_c
# (charge through the input source over the swing, in F).
# Any output off the rail that the cell's function gives it before the
# edge or at the end of the window fails the run.
proc hadra::char::reduce {values instances vdd point name} {
    variable settle_band
    set window [expr {0.9999 * [dict get $point window_ns] * 1e-9}]
    set band [expr {$settle_band * $vdd}]
    set load [expr {[dict get $point load_ff] * 1e-15}]
    set figures [dict create]
    foreach instance $instances {
        set tag [dict get $instance tag]
        set what "arc [hadra::function::arc_name [dict get $instance arc]] ([dict get $instance edge])"
        foreach key {d s q ie qi ii} {
            set $key [hadra::spice::value $values ${key}_${tag}_$name char]
        }

        # check every output on its rail around the edge
        set before [dict get $instance before]
        set after [dict get $instance after]
        set k 0
        foreach output [dict keys $before] {
            foreach {key level when} [list vb [dict get $before $output] "before the edge" \
                    ve [dict get $after $output] "at the end of the window"] {
                set volts [hadra::spice::value $values ${key}_${tag}_${k}_$name char]
                if {abs($volts - $level * $vdd) > $band} {
                    error [format "char: %s at %s has %s at %.3f V %s, not within %.3f V of its rail" \
                        $what $name $output $volts $when $band]
                }
            }
            incr k
        }
        if {$d <= 0 || $s <= 0} {
            error "char: $what at $name has a delay or slew that is not above zero"
        }
        set energy [expr {-$vdd * ($q - $ie * $window)}]
        dict set figures $tag [dict create delay_ns [expr {$d * 1e9}] slew_ns [expr {$s * 1e9}] \
            energy_j $energy internal_j [internal_energy $energy $load $vdd $before $after] \
            input_c [expr {abs($qi - $ii * $window) / $vdd}]]
    }
    return $figures
}

# Read the leakage of every input state, in W
proc hadra::char::leakage {values model} {
    set found {}
    set k 0
    foreach state [hadra::function::states [dict get $model inputs]] {
        set watts [hadra::spice::value $values leak_$k char]
        if {$watts < 0} {
            error "char: input state $k draws [format %.3g $watts] W, below zero"
        }
        lappend found $state $watts
        incr k
    }
    return $found
}

# Phases

# Read a file written by save
proc hadra::char::load {path} {
    if {![file isfile $path]} {
        error "char: $path not found"
    }
    set channel [open $path r]
    set data [read $channel]
    close $channel
    if {[catch {dict size $data}]} {
        error "char: $path is not a result file"
    }
    return $data
}

# Write a result dict to a file
proc hadra::char::save {path data} {
    set channel [open $path w]
    puts $channel $data
    close $channel
}

# Return the corner of a name
proc hadra::char::corner {name} {
    variable root
    foreach corner [read_corners [file join $root signoff hadra.limits.toml]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "char: no corner $name in the specification"
}

# Set up one cell at one corner in its folder
#
# Returns a dict of model, ports, vdd, header, netlist, options and the
# corner's name, from the cell's Verilog model and its extracted netlist.
proc hadra::char::setup {cell corner folder} {
    variable root
    return [setup_from [hadra::function::read_model [file join $root cells $cell $cell.v]] \
        [file join $root build extracted $cell.spice] $corner $folder]
}

# Set up a model and its netlist at one corner in a folder
proc hadra::char::setup_from {model netlist corner folder} {
    variable root
    set cell [dict get $model module]
    set ports [hadra::spice::ports $netlist $cell char]
    set header [file join $folder $cell.header.spice]
    hadra::corner::header $header [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]
    return [dict create model $model ports $ports vdd [dict get $corner vdd] header $header \
        netlist $netlist options [file join $root char options.spice] corner [dict get $corner name]]
}

# Tell whether a model's leakage takes a process of its own
proc hadra::char::leakage_apart {model} {
    variable most_states_together
    return [expr {[llength [hadra::function::states [dict get $model inputs]]] > $most_states_together}]
}

# Run one deck and return its values
proc hadra::char::simulate {setup path instances points leakage} {
    dict with setup {
        deck $path $model $ports $instances $vdd $header $netlist $options $points $leakage
    }
    return [hadra::spice::values [hadra::spice::run $path char]]
}

# Return the slowest delay plus slew over every instance of a transient
proc hadra::char::slowest_edge {figures} {
    set slowest 0.0
    dict for {tag figure} $figures {
        set slowest [expr {max($slowest, [dict get $figure delay_ns] + [dict get $figure slew_ns])}]
    }
    return $slowest
}

# Return the window for another try, or nothing when this one fits
#
# A window fits from window_factor to twice window_factor times the
# slowest delay plus slew.
proc hadra::char::next_window {window_ns slowest_ns} {
    variable window_factor
    foreach {name value} [list window $window_ns "slowest edge" $slowest_ns] {
        if {![string is double -strict $value] || $value <= 0} {
            error "char: $name '$value' is not a positive number"
        }
    }
    if {$window_ns < $window_factor * $slowest_ns || $window_ns > 2 * $window_factor * $slowest_ns} {
        return [expr {$window_factor * $slowest_ns}]
    }
    return ""
}

# Probe one cell: leakage, input capacitance and output slews
#
# The first transient finds the window with an edge a ten-thousandth of
# it; the second drives every input with the fastest output slew seen and
# loads each output with the least and the probe load.
proc hadra::char::probe {setup folder} {
    variable first_window_ns
    variable window_tries
    variable least_load_ff
    variable probe_load_ff
    set model [dict get $setup model]
    set cell [dict get $model module]
    set instances [hadra::function::edges $model [hadra::function::arcs $model] char]
    set processes 0
    set transients 0

    # find the window
    set apart [leakage_apart $model]
    set window $first_window_ns
    for {set try 1} {1} {incr try} {
        set point [dict create slew_ns [expr {$window / 1e4}] load_ff $least_load_ff window_ns $window]
        set values [simulate $setup [file join $folder $cell.probe$try.sp] $instances [list find $point] \
            [expr {$try == 1 && !$apart}]]
        incr processes
        incr transients
        if {$try == 1 && $apart} {
            set stem [file join $folder $cell.leakage]
            set leakage [leakage [leakage_values $stem $model [dict get $setup ports] [dict get $setup vdd] \
                [dict get $setup header] [dict get $setup netlist] [dict get $setup options] char] $model]
            incr processes [llength [glob ${stem}_*.sp]]
        } elseif {$try == 1} {
            set leakage [leakage $values $model]
        }
        set figures [reduce $values $instances [dict get $setup vdd] $point find]
        set next [next_window $window [slowest_edge $figures]]
        if {$next eq ""} {
            break
        }
        if {$try == $window_tries} {
            error "char: $cell at [dict get $setup corner] fits no window after $try tries"
        }
        set window $next
    }

    # drive with the fastest output slew at two loads
    set fastest ""
    dict for {tag figure} $figures {
        if {$fastest eq "" || [dict get $figure slew_ns] < $fastest} {
            set fastest [dict get $figure slew_ns]
        }
    }
    set least [dict create slew_ns $fastest load_ff $least_load_ff window_ns $window]
    set heavy [dict create slew_ns $fastest load_ff $probe_load_ff \
        window_ns [expr {$window * $probe_load_ff / $least_load_ff}]]
    set values [simulate $setup [file join $folder $cell.probe.sp] $instances [list least $least heavy $heavy] 0]
    incr processes
    incr transients 2
    set near [reduce $values $instances [dict get $setup vdd] $least least]
    set far [reduce $values $instances [dict get $setup vdd] $heavy heavy]

    # reduce to slews, delays and input capacitance
    set span [expr {$probe_load_ff - $least_load_ff}]
    set slews [dict create]
    set delays [dict create]
    set charge [dict create]
    foreach instance $instances {
        set tag [dict get $instance tag]
        set key [list [dict get $instance arc] [dict get $instance edge]]
        foreach kind {slew delay} {
            set one [dict get $near $tag ${kind}_ns]
            set two [dict get $far $tag ${kind}_ns]
            dict set ${kind}s $key [list $one [expr {max(0.0, ($two - $one) / $span)}]]
        }
        dict lappend charge [lindex [dict get $instance arc] 0] [dict get $near $tag input_c]
    }
    set input_ff [dict create]
    dict for {pin values} $charge {
        dict set input_ff $pin [expr {1e15 * [tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    # pin slews of the sizing loop's drive
    set driver [driver_slew $setup $folder $window]
    incr processes [dict get $driver runs]
    incr transients [dict get $driver runs]
    return [dict create leakage $leakage input_ff $input_ff slews $slews delays $delays \
        driver_ns [dict get $driver slew_ns] driver_arc [dict get $driver arc] \
        processes $processes transients $transients]
}

# Return the estimated delay plus slew of an edge at a load
proc hadra::char::estimate {probe key load_ff} {
    variable least_load_ff
    set total 0.0
    foreach kind {delays slews} {
        lassign [dict get $probe $kind $key] least slope
        set total [expr {$total + $least + $slope * ($load_ff - $least_load_ff)}]
    }
    return $total
}

# Return the window of one grid point
#
# The window holds the edge's start (a fiftieth of it), the input ramp and
# window_factor times the slowest estimated delay plus slew.
proc hadra::char::point_window {probe keys slew_ns load_ff} {
    variable window_factor
    variable ramp_per_slew
    set slowest 0.0
    foreach key $keys {
        set slowest [expr {max($slowest, [estimate $probe $key $load_ff])}]
    }
    return [expr {($slew_ns * $ramp_per_slew + $window_factor * $slowest) / 0.98}]
}

# Choose the side state of each arc group and edge
#
# Where a group has more than one side state, one transient at the middle
# grid point measures them all and the slowest is kept. Returns the
# chosen dict and the count of processes and transients.
proc hadra::char::choose {setup folder grid probe} {
    variable points
    set model [dict get $setup model]
    set cell [dict get $model module]
    set arcs [hadra::function::arcs $model]
    set groups [arc_groups $arcs]
    set plural 0
    dict for {key arcs_of_group} $groups {
        if {[llength $arcs_of_group] > 1} {
            set plural 1
        }
    }
    set delays [dict create]
    if {!$plural} {
        foreach arc $arcs {
            dict set delays $arc [dict create rise 1.0 fall 1.0]
        }
        return [list [slowest $groups $delays] 0 0]
    }

    # scan every side state at the middle point
    set middle [expr {$points / 2}]
    set slew [lindex [dict get $grid slews_ns] $middle]
    set load [lindex [dict get $grid loads_ff] $middle]
    set instances [hadra::function::edges $model $arcs char]
    set keys [lmap instance $instances {list [dict get $instance arc] [dict get $instance edge]}]
    set point [dict create slew_ns $slew load_ff $load window_ns [point_window $probe $keys $slew $load]]
    set values [simulate $setup [file join $folder $cell.scan.sp] $instances [list scan $point] 0]
    set figures [reduce $values $instances [dict get $setup vdd] $point scan]
    foreach instance $instances {
        dict set delays [dict get $instance arc] [dict get $instance edge] \
            [dict get $figures [dict get $instance tag] delay_ns]
    }
    return [list [slowest $groups $delays] 1 1]
}

# Build one instance for each chosen arc and edge
#
# Returns the list of instances and the list of their keys, {arc edge}.
proc hadra::char::chosen_instances {model chosen} {
    set arcs {}
    dict for {key arc} $chosen {
        if {$arc ni $arcs} {
            lappend arcs $arc
        }
    }
    set instances {}
    set keys {}
    foreach instance [hadra::function::edges $model $arcs char] {
        lassign [dict get $instance arc] pin output sides sense
        set key [list $pin $output $sense [dict get $instance edge]]
        if {![dict exists $chosen $key]} {
            error "char: no side state is chosen for $pin to $output, $sense, [dict get $instance edge]"
        }
        if {[dict get $chosen $key] eq [dict get $instance arc]} {
            lappend instances $instance
            lappend keys [list [dict get $instance arc] [dict get $instance edge]]
        }
    }
    return [list $instances $keys]
}

# Measure the full tables of one cell at one corner
#
# Returns a dict of grid, chosen (group and edge to arc), tables (arc and
# edge to a list of rows of {delay_ns slew_ns internal_j input_c}, one row
# for each slew and one entry for each load, with internal_j over every
# output that switches), processes and transients.
proc hadra::char::measure {setup folder grid probe} {
    set model [dict get $setup model]
    set cell [dict get $model module]
    lassign [choose $setup $folder $grid $probe] chosen processes transients
    lassign [chosen_instances $model $chosen] instances keys

    # step through the grid in one process
    set points {}
    set slews [dict get $grid slews_ns]
    set loads [dict get $grid loads_ff]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set slew [lindex $slews $i]
            set load [lindex $loads $j]
            lappend points p${i}_$j [dict create slew_ns $slew load_ff $load \
                window_ns [point_window $probe $keys $slew $load]]
        }
    }
    set values [simulate $setup [file join $folder $cell.tables.sp] $instances $points 0]
    incr processes
    incr transients [expr {[llength $points] / 2}]

    # gather the figures into tables
    set figures [dict create]
    foreach {name point} $points {
        set reduced [reduce $values $instances [dict get $setup vdd] $point $name]
        foreach instance $instances key $keys {
            set figure [dict get $reduced [dict get $instance tag]]
            dict lappend figures $key [list [dict get $figure delay_ns] [dict get $figure slew_ns] \
                [dict get $figure internal_j] [dict get $figure input_c]]
        }
    }
    set tables [dict create]
    dict for {key flat} $figures {
        set rows {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend rows [lrange $flat [expr {$i * [llength $loads]}] [expr {($i + 1) * [llength $loads] - 1}]]
        }
        dict set tables $key $rows
    }
    return [dict create grid $grid chosen $chosen tables $tables processes $processes transients $transients]
}

# Liberty entries

# Read a cell's area from the SIZE of its macro in a LEF
#
# The SIZE is taken from inside MACRO CELL ... END CELL, so that a LEF of
# many macros, as the kit's is, gives the named one's.
proc hadra::char::area {lef cell} {
    if {![file isfile $lef]} {
        error "char: $lef not found"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO\\s+$cell\\s*\\n(.*?)\\nEND\\s+$cell\\M" $text -> body]} {
        error "char: $lef has no macro $cell"
    }
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "char: macro $cell in $lef has no readable SIZE"
    }
    return [expr {$width * $height}]
}

# Return the mean of each entry over several tables, taking one field
proc hadra::char::mean_table {tables field scale} {
    set rows {}
    set count [llength $tables]
    set first [lindex $tables 0]
    for {set i 0} {$i < [llength $first]} {incr i} {
        set row {}
        for {set j 0} {$j < [llength [lindex $first $i]]} {incr j} {
            set total 0.0
            foreach table $tables {
                set total [expr {$total + [lindex $table $i $j $field]}]
            }
            lappend row [expr {$scale * $total / $count}]
        }
        lappend rows $row
    }
    return $rows
}

# Build the Liberty entry of one cell from its probe and tables
proc hadra::char::cell_entry {cell model area probe measured} {
    set grid [dict get $measured grid]
    set loads [dict get $grid loads_ff]
    set tables [dict get $measured tables]
    set groups [arc_groups [hadra::function::arcs $model]]
    set energies [attribute $model [dict get $measured chosen] $tables]

    # timing of each input, output and sense
    set outputs [dict create]
    foreach output [dict get $model outputs] {
        set timing {}
        set power [dict create]
        dict for {key arc} [dict get $measured chosen] {
            lassign $key pin out sense edge
            if {$out ne $output || $edge ne "rise"} {
                continue
            }
            set fall_arc [dict get $measured chosen [list $pin $out $sense fall]]
            set rise_rows [dict get $tables [list $arc rise]]
            set fall_rows [dict get $tables [list $fall_arc fall]]
            lappend timing [dict create related $pin sense ${sense}_unate \
                cell_rise [mean_table [list $rise_rows] 0 1.0] \
                rise_transition [mean_table [list $rise_rows] 1 1.0] \
                cell_fall [mean_table [list $fall_rows] 0 1.0] \
                fall_transition [mean_table [list $fall_rows] 1 1.0]]
            dict set power [list $pin $sense] [list [list $arc rise] [list $fall_arc fall]]
        }

        # internal energy of each input and sense, when a side state of
        # that sense holds
        set entries {}
        dict for {key pair} $power {
            lassign $key pin sense
            set states [lmap arc [dict get $groups [list $pin $output $sense]] {
                hadra::liberty::when [lindex $arc 2]
            }]
            set entry [dict create related $pin when [join [lmap state $states {
                expr {[llength $states] > 1 ? "($state)" : $state}
            }] |]]
            foreach edge {rise fall} key $pair {
                dict set entry $edge [lmap row [dict get $energies $key] {
                    lmap value $row {expr {1e12 * $value}}
                }]
            }
            lappend entries $entry
        }
        dict set outputs $output [dict create \
            function [hadra::liberty::function [dict get $model expressions $output]] \
            max_pf [expr {[lindex $loads end] / 1000.0}] timing $timing power $entries]
    }

    # input capacitance at the least slew and load
    set inputs [dict create]
    foreach pin [dict get $model inputs] {
        foreach edge {rise fall} {
            set values {}
            dict for {key rows} $tables {
                lassign $key arc output_edge
                lassign $arc arc_pin output sides sense
                set input_edge [expr {($output_edge eq "rise") == ($sense eq "positive") ? "rise" : "fall"}]
                if {$arc_pin eq $pin && $input_edge eq $edge} {
                    lappend values [lindex $rows 0 0 3]
                }
            }
            if {![llength $values]} {
                error "char: no $edge edge of input $pin of $cell was measured"
            }
            dict set inputs $pin ${edge}_pf [expr {1e12 * [tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }
    return [dict create name $cell area $area leakage [dict get $probe leakage] \
        inputs $inputs outputs $outputs]
}

# Parallel jobs

# Run commands, at most jobs at once, and return their outputs
#
# Each command is a list of words for a child process. A child that exits
# non-zero fails the whole run with its output, after the others end.
proc hadra::char::parallel {commands jobs} {
    variable running
    variable outputs
    variable failures
    set running 0
    set outputs [dict create]
    set failures {}
    set queue [lrange [lmap command $commands {list [incr index] $command}] 0 end]
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            lassign [lindex $queue 0] index command
            set queue [lrange $queue 1 end]
            set channel [open |[list {*}$command 2>@1] r]
            fconfigure $channel -blocking 0
            dict set outputs $index ""
            fileevent $channel readable [list hadra::char::child_output $channel $index $command]
            incr running
        }
        vwait hadra::char::running
    }
    if {[llength $failures]} {
        error "char: [llength $failures] jobs failed:\n[join $failures \n]"
    }
    return [lmap index [lsort -integer [dict keys $outputs]] {dict get $outputs $index}]
}

# Collect a child's output, and its exit when it ends
proc hadra::char::child_output {channel index command} {
    variable running
    variable outputs
    variable failures
    set text [read $channel]
    if {$text ne ""} {
        puts -nonewline $text
        flush stdout
        dict append outputs $index $text
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend failures "[lrange $command 2 end]: [string trim $message]"
        }
        incr running -1
    }
}

# Main

# Run one phase of one cell at one corner in a child
proc hadra::char::job {phase cell corner_name folder} {
    set corner [corner $corner_name]
    set start [clock milliseconds]
    switch -- $phase {
        probe {
            set result [probe [setup $cell $corner $folder] $folder]
        }
        tables {
            set result [measure [setup $cell $corner $folder] $folder [load [file join $folder grid]] \
                [load [file join $folder $cell.probe]]]
        }
        default {
            error "char: unknown phase $phase"
        }
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set result seconds $seconds
    save [file join $folder $cell.$phase] $result
    puts [format "char: %s at %s, %s: %d processes, %d transients, %.1f s" $cell $corner_name $phase \
        [dict get $result processes] [dict get $result transients] $seconds]
}

# Characterise every logic cell at every corner and write the Liberty
proc hadra::char::main {arguments} {
    variable root
    set jobs [exec nproc]
    set out [file join $root build lib]
    set work [file join $root build char]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -glob -- $word {
            -jobs {
                set arguments [lassign $arguments jobs]
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    error "char: -jobs takes a count above zero"
                }
            }
            -* {
                error "char: usage: tclsh char/characterise.tcl ?-jobs N? ?CELL ...?"
            }
            default {
                lappend cells $word
            }
        }
    }
    if {![llength $cells]} {
        set cells [logic_cells]
    }
    set corners [read_corners [file join $root signoff hadra.limits.toml]]
    set start [clock milliseconds]
    set script [file normalize [info script]]
    puts "char: [llength $cells] cells at [llength $corners] corners, $jobs jobs"

    # probe every cell, then set each corner's grids
    set commands {}
    foreach corner $corners {
        set folder [file join $work [dict get $corner name]]
        file delete -force $folder
        file mkdir $folder
        foreach cell $cells {
            lappend commands [list [info nameofexecutable] $script job probe $cell [dict get $corner name] $folder]
        }
    }
    parallel $commands $jobs
    foreach corner $corners {
        set folder [file join $work [dict get $corner name]]
        set probes [dict create]
        foreach cell $cells {
            dict set probes $cell [load [file join $folder $cell.probe]]
        }
        dict for {cell probe} $probes {
            puts [format "char: %s %s: the loop's drive gives a %.4g ns pin slew at least, on %s" \
                [dict get $corner name] $cell [dict get $probe driver_ns] [dict get $probe driver_arc]]
        }
        set grid [grid $probes]
        save [file join $folder grid] $grid
        puts "char: [dict get $corner name] slews [dict get $grid slews_ns] ns, loads [dict get $grid loads_ff] fF"
    }

    # measure the tables
    set commands {}
    foreach corner $corners {
        foreach cell $cells {
            lappend commands [list [info nameofexecutable] $script job tables $cell [dict get $corner name] \
                [file join $work [dict get $corner name]]]
        }
    }
    parallel $commands $jobs

    # write one library for each corner
    file mkdir $out
    foreach corner $corners {
        dict with corner {}
        set folder [file join $work $name]
        set entries {}
        foreach cell $cells {
            set model [hadra::function::read_model [file join $root cells $cell $cell.v]]
            set probe [load [file join $folder $cell.probe]]
            set measured [load [file join $folder $cell.tables]]
            lappend entries [cell_entry $cell $model [area [file join $root build lef $cell.lef] $cell] \
                $probe $measured]
            puts [format "char: %s at %s: %d processes, %d transients, %.1f s of one core" $cell $name \
                [expr {[dict get $probe processes] + [dict get $measured processes]}] \
                [expr {[dict get $probe transients] + [dict get $measured transients]}] \
                [expr {[dict get $probe seconds] + [dict get $measured seconds]}]]
        }
        set grid [load [file join $folder grid]]
        set library_name [hadra::corner::lib_name $process $temp $vdd]
        set path [file join $out $library_name.lib]
        hadra::liberty::write $path [dict create name $library_name process $process temp $temp vdd $vdd \
            slews_ns [dict get $grid slews_ns] loads_ff [dict get $grid loads_ff] \
            generator char/characterise.tcl cells $entries]
        puts "char: wrote $path"
    }
    puts [format "char: done in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set code [catch {
        if {[lindex $::argv 0] eq "job"} {
            hadra::char::job {*}[lrange $::argv 1 end]
        } else {
            hadra::char::main $::argv
        }
    } message]
    if {$code} {
        puts stderr $message
        exit 1
    }
}
