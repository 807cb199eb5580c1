# Logical effort bench

source [file join [file dirname [file dirname [file normalize [info script]]]] char characterise.tcl]

namespace eval effort {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {hadra_r3_1 hadra_rq3_1}
    variable corner tt
    variable loads_ff {2.0 4.0 8.0 12.0}

    # Drive every pin with a 20 ns ramp, about the slew that the sizing
    # loop's inverter gives the pins of the valency-3 cells.
    variable slew_ns 20.0

    # the reference inverter: the sizing loop's minimum inverter
    variable reference_widths {n 0.42 p 0.84}
    variable reference_netlist {
        "* reference inverter of the effort bench"
        ".subckt hadra_ref_inv A Y VGND VNB VPB VPWR"
        "xn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15"
        "xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"
        ".ends hadra_ref_inv"
    }
    variable reference_model {
        "// reference inverter of the effort bench"
        "`timescale 1ns / 1ps"
        "`default_nettype none"
        "module hadra_ref_inv ("
        "    output wire Y,"
        "    input  wire A"
        ");"
        "    assign Y = !A;"
        "endmodule"
        "`default_nettype wire"
    }

    # Jackson Adders, slide 21 (Logical Effort of Valency-3)
    variable slide {
        generate {G {4 2.67 2.22} P {5 4.33 4}}
        propagate {G {1.67 3.33 2.77} P {4 4.66 4}}
    }
}

# Fit a straight line to points by least squares
#
# points is a list of {x y}. Returns {slope intercept}. Fewer than two
# distinct x values, or a value that is not a number, fails.
proc effort::fit {points} {
    set n 0
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach point $points {
        if {[llength $point] != 2} {
            error "effort: point '$point' is not an x and a y"
        }
        lassign $point x y
        foreach value [list $x $y] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "effort: '$value' is not a number"
            }
        }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $spread <= 1e-12 * max(1.0, $sxx)} {
        error "effort: a fit needs two distinct x values, not [llength $points] points"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $spread}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Return each pin's capacitance and each load's window from a Liberty
#
# The window holds the ramp and twenty times three of the slowest delay,
# as an estimate of its delay and slew.
proc effort::from_liberty {library cell model} {
    variable loads_ff
    variable slew_ns
    set group [hadra::liberty::child $library cell $cell]
    set input_ff [dict create]
    foreach pin [dict get $model inputs] {
        set value [hadra::liberty::attribute [hadra::liberty::child $group pin $pin] capacitance]
        if {![string is double -strict $value] || !($value > 0)} {
            error "effort: the Liberty gives $cell $pin a capacitance of '$value'"
        }
        dict set input_ff $pin [expr {$value * 1000.0}]
    }
    set windows {}
    foreach load $loads_ff {
        set delay [hadra::liberty::slowest_delay $library $cell $slew_ns [expr {$load / 1000.0}]]
        lappend windows [expr {($slew_ns * $::hadra::char::ramp_per_slew + 60.0 * $delay) / 0.98}]
    }
    return [list $input_ff $windows]
}

# Measure the delay of every arc instance of a cell at each load
#
# Pin capacitances and windows come from the typical Liberty when it is
# given, and from the characteriser's probe when not. Returns a dict of
# input_ff (each pin's capacitance) and instances (tag to a dict of arc,
# edge and delays, one a load, in ns).
proc effort::measure {setup folder {library ""}} {
    variable loads_ff
    variable slew_ns
    set model [dict get $setup model]
    set cell [dict get $model module]
    file mkdir $folder
    set instances [hadra::function::edges $model [hadra::function::arcs $model] effort]
    if {$library eq ""} {
        set probe [hadra::char::probe $setup $folder]
        set input_ff [dict get $probe input_ff]
        set keys [lmap instance $instances {list [dict get $instance arc] [dict get $instance edge]}]
        set windows [lmap load $loads_ff {hadra::char::point_window $probe $keys $slew_ns $load}]
    } else {
        lassign [from_liberty $library $cell $model] input_ff windows
    }

    # one transient a load in one process
    set points {}
    set k 0
    foreach load $loads_ff window $windows {
        lappend points l$k [dict create slew_ns $slew_ns load_ff $load window_ns $window]
        incr k
    }
    set values [hadra::char::simulate $setup [file join $folder $cell.effort.sp] $instances $points 0]
    set measured [dict create]
    foreach instance $instances {
        dict set measured [dict get $instance tag] [dict create arc [dict get $instance arc] \
            edge [dict get $instance edge] delays {}]
    }
    foreach {name point} $points {
        set figures [hadra::char::reduce $values $instances [dict get $setup vdd] $point $name]
        dict for {tag figure} $figures {
            dict with measured $tag {
                lappend delays [dict get $figure delay_ns]
            }
        }
    }
    return [dict create input_ff $input_ff instances $measured]
}

# Fit each side state of each pin against electrical effort
#
# The rise and fall of one side state are averaged at each load, and the
# mean delay is fitted against h, the load over the pin's capacitance.
# Returns a list of dicts of pin, output, sides, slope_ns, intercept_ns,
# rise_slope_ns and fall_slope_ns (each edge fitted alone) and input_ff,
# one a side state.
proc effort::lines {measured} {
    variable loads_ff
    set pairs [dict create]
    dict for {tag instance} [dict get $measured instances] {
        lassign [dict get $instance arc] pin output sides
        dict set pairs [list $pin $output $sides] [dict get $instance edge] [dict get $instance delays]
    }
    set lines {}
    dict for {key edges} $pairs {
        lassign $key pin output sides
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "effort: $pin to $output with [list $sides] has no $edge"
            }
        }
        set capacitance [dict get $measured input_ff $pin]
        set points {}
        set rises {}
        set falls {}
        foreach load $loads_ff rise [dict get $edges rise] fall [dict get $edges fall] {
            set h [expr {$load / $capacitance}]
            lappend points [list $h [expr {($rise + $fall) / 2.0}]]
            lappend rises [list $h $rise]
            lappend falls [list $h $fall]
        }
        lassign [fit $points] slope intercept
        lappend lines [dict create pin $pin output $output sides $sides slope_ns $slope intercept_ns $intercept \
            rise_slope_ns [lindex [fit $rises] 0] fall_slope_ns [lindex [fit $falls] 0] input_ff $capacitance]
    }
    return $lines
}

# Return the effort of each pin and output from its slowest side state
#
# tau_ns is the reference inverter's slope. Returns a list of dicts of
# pin, output, sides, g and p, in the order the pins first appear.
proc effort::efforts {lines tau_ns} {
    if {!($tau_ns > 0)} {
        error "effort: the reference slope '$tau_ns' is not above zero"
    }
    set worst [dict create]
    foreach line $lines {
        set key [list [dict get $line pin] [dict get $line output]]
        if {![dict exists $worst $key] || [dict get $line slope_ns] > [dict get $worst $key slope_ns]} {
            dict set worst $key $line
        }
    }
    set efforts {}
    dict for {key line} $worst {
        lappend efforts [dict create pin [dict get $line pin] output [dict get $line output] \
            sides [dict get $line sides] g [expr {[dict get $line slope_ns] / $tau_ns}] \
            p [expr {[dict get $line intercept_ns] / $tau_ns}]]
    }
    return $efforts
}

# Write the reference inverter's netlist and model into a folder
proc effort::reference {folder} {
    variable reference_netlist
    variable reference_model
    file mkdir $folder
    foreach {name lines} [list hadra_ref_inv.spice $reference_netlist hadra_ref_inv.v $reference_model] {
        set channel [open [file join $folder $name] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return [list [file join $folder hadra_ref_inv.v] [file join $folder hadra_ref_inv.spice]]
}

# Format a number for the tables
proc effort::show {value} {
    return [format %.2f $value]
}

# Write the report
proc effort::report {path reference results} {
    variable slide
    variable loads_ff
    variable slew_ns
    variable reference_widths
    set lines [list "# Logical effort of the valency-3 cells" "" \
        "Generated by `tclsh benches/effort.tcl --out $path` from the extracted cells in build/extracted/; do not edit." ""]
    lappend lines "Each pin is driven by a ${slew_ns} ns ramp (20 % to 80 %) at tt, 25 C, 0.5 V, and its output is\
        loaded with [join $loads_ff {, }] fF. The rise and fall delays of each side state are averaged, and the\
        mean is fitted by least squares against h, the load over the pin's capacitance in the typical Liberty\
        (the reference inverter's from the characteriser's probe). g is the slope over that of the reference inverter, and p the intercept over it. Each pin takes its\
        slowest side state. The reference inverter is the sizing loop's minimum inverter\
        (nfet_01v8_lvt [dict get $reference_widths n] um, pfet_01v8 [dict get $reference_widths p] um, L 0.15 um)\
        with [format %.3g [dict get $reference input_ff]] fF on its input: slope [format %.3f [dict get $reference slope_ns]] ns\
        (rise [format %.3f [dict get $reference rise_slope_ns]] ns, fall [format %.3f [dict get $reference fall_slope_ns]] ns),\
        intercept [format %.2f [dict get $reference intercept_ns]] ns, p [show [expr {[dict get $reference intercept_ns] / [dict get $reference slope_ns]}]]." ""
    lappend lines "| cell | output | pin | slowest side state | g | p |" "|---|---|---|---|---|---|"
    dict for {cell efforts} $results {
        foreach effort $efforts {
            lappend lines [format "| %s | %s | %s | %s | %s | %s |" $cell [dict get $effort output] \
                [dict get $effort pin] [join [lmap {name level} [dict get $effort sides] {string cat $name = $level}]] \
                [show [dict get $effort g]] [show [dict get $effort p]]]
        }
    }
    lappend lines "" "Slide 21 of Jackson Adders (Logical Effort of Valency-3) gives these figures of its circuits,\
        beside the greatest g and p of each output here." "" \
        "| figure | PG | RQ compound | RQ simpler | [join [dict keys $results] { | }] |" \
        "|---|---|---|---|[string repeat ---| [dict size $results]]"
    foreach {kind output} {generate R propagate Q} {
        foreach figure {G P} {
            set row [list "$figure $kind" {*}[dict get $slide $kind $figure]]
            dict for {cell efforts} $results {
                set values [lmap effort $efforts {
                    if {[dict get $effort output] ne $output} continue
                    dict get $effort [string tolower $figure]
                }]
                lappend row [expr {[llength $values] ? [show [tcl::mathfunc::max {*}$values]] : "-"}]
            }
            lappend lines "| [join $row { | }] |"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Measure the reference inverter and each cell, and write the report
proc effort::main {arguments} {
    variable root
    variable cells
    variable corner
    set out ""
    set chosen {}
    foreach {word value} $arguments {
        switch -- $word {
            --out {set out $value}
            --cell {lappend chosen $value}
            default {error "effort: usage: tclsh benches/effort.tcl ?--cell NAME ...? ?--out FILE?"}
        }
    }
    if {[llength $chosen]} {
        set cells $chosen
    }
    set folder [file join $root build effort]
    file delete -force $folder
    set corner_dict [hadra::char::corner $corner]

    # reference inverter
    lassign [reference [file join $folder reference]] model_path netlist_path
    set setup [hadra::char::setup_from [hadra::function::read_model $model_path] $netlist_path $corner_dict \
        [file join $folder reference]]
    set started [clock milliseconds]
    set lines [lines [measure $setup [file join $folder reference]]]
    if {[llength $lines] != 1} {
        error "effort: the reference inverter gives [llength $lines] lines, not one"
    }
    set reference [lindex $lines 0]
    puts [format "effort: reference inverter, %.4g fF, slope %.4f ns (rise %.4f, fall %.4f), intercept %.3f ns, %.1f s" \
        [dict get $reference input_ff] [dict get $reference slope_ns] [dict get $reference rise_slope_ns] \
        [dict get $reference fall_slope_ns] [dict get $reference intercept_ns] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]

    # cells, with pin capacitances from the typical Liberty
    set library [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]]
    set results [dict create]
    foreach cell $cells {
        set started [clock milliseconds]
        file mkdir [file join $folder $cell]
        set setup [hadra::char::setup $cell $corner_dict [file join $folder $cell]]
        set efforts [efforts [lines [measure $setup [file join $folder $cell] $library]] [dict get $reference slope_ns]]
        foreach effort $efforts {
            puts [format "effort: %s %s to %s: g %.2f, p %.2f" $cell [dict get $effort pin] \
                [dict get $effort output] [dict get $effort g] [dict get $effort p]]
        }
        puts [format "effort: %s in %.1f s" $cell [expr {([clock milliseconds] - $started) / 1000.0}]]
        dict set results $cell $efforts
    }
    if {$out ne ""} {
        report $out $reference $results
        puts "effort: wrote $out"
    }
    return [dict create reference $reference results $results]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {effort::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
