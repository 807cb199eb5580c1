# Sizing bench

set hadra_sizing_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $hadra_sizing_root char characterise.tcl]
source [file join $hadra_sizing_root benches supply.tcl]
source [file join $hadra_sizing_root benches skew.tcl]
source [file join $hadra_sizing_root benches drive.tcl]

namespace eval hadra::sizing {
    variable root $::hadra_sizing_root
    variable load_ff $::hadra::char::loop_load_ff
    variable input_slew_ns $::hadra::char::loop_input_slew_ns
    variable window_ns 5000.0

    # Print a five-thousandth of the window and cap the internal step at a
    # five-hundredth. On the first hadra_xor2_1, against a cap of a
    # five-thousandth, this moved no delay by more than 0.1 % and the
    # smallest energy by 1.5 %, in under half the time.
    variable steps_per_window 5000
    variable most_per_window 500
    variable settle_band 0.1
    variable cycle_delays 20.0

    # the fixed minimum inverter that drives every input
    variable driver $::hadra::char::loop_driver
}

# Write the lines of the driven instances
#
# Every input of an instance goes through its own inverter on the
# instance's driver supply. The switching pin's inverter follows the
# ramp source and the others sit on the level that gives the side state.
proc hadra::sizing::driven_lines {model ports instances vdd} {
    variable load_ff
    set cell [dict get $model module]
    set lines {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        set pin [lindex [dict get $instance arc] 0]
        set levels [hadra::char::levels $model $instance]
        lappend lines "vdd_$tag supply_$tag 0 $vdd" "vinv_$tag drivers_$tag 0 $vdd"
        set inputs [dict create]
        set i 0
        dict for {name level} $levels {
            if {$name eq $pin} {
                set source drive_$tag
                set start [expr {(1 - $level) * $vdd}]
                lappend lines "vin_$tag drive_$tag 0 pwl(0 $start 1 $start)"
            } else {
                set source [expr {$level ? "0" : "high"}]
            }
            lappend lines "xinv_${tag}_$i $source pin_${tag}_$name drivers_$tag hadra_loop_inv"
            dict set inputs $name pin_${tag}_$name
            incr i
        }
        lappend lines "x_$tag [join [hadra::spice::nodes $ports $model supply_$tag $inputs out_$tag sizing]] $cell"
        for {set o 0} {$o < [llength [dict get $model outputs]]} {incr o} {
            lappend lines "cl_${tag}_$o out_${tag}_$o 0 ${load_ff}f"
        }
    }
    return $lines
}

# Write the control lines of the transient
#
# The driving ramp starts a fiftieth of the window in. Each instance
# measures its delay from the ramp and from its own pin, the pin's slew,
# the output's slew, the charge of both supplies, and every output before
# the edge and at the end.
proc hadra::sizing::transient_lines {model instances vdd} {
    variable input_slew_ns
    variable window_ns
    variable steps_per_window
    variable most_per_window
    set outputs [dict get $model outputs]
    set edge [expr {$window_ns / 50.0}]
    set ramp [expr {$input_slew_ns / 0.6}]
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set stop [hadra::char::seconds [expr {0.9999 * $window_ns}]]
    set lines {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        set start [expr {(1 - [dict get $instance start]) * $vdd}]
        set end [expr {$vdd - $start}]
        lappend lines [format "alter @vin_%s\[pwl\] = \[ 0 %g %s %g %s %g %s %g \]" $tag $start \
            [hadra::char::seconds $edge] $start [hadra::char::seconds [expr {$edge + $ramp}]] $end [hadra::char::seconds [expr {2 * $window_ns}]] $end]
    }
    lappend lines "tran [hadra::char::seconds [expr {$window_ns / $steps_per_window}]] [hadra::char::seconds $window_ns] 0\
        [hadra::char::seconds [expr {$window_ns / $most_per_window}]]"

    foreach instance $instances {
        set tag [dict get $instance tag]
        set pin [lindex [dict get $instance arc] 0]
        set edge_name [dict get $instance edge]
        set out "v(out_${tag}_[lsearch -exact $outputs [lindex [dict get $instance arc] 1]])"
        set pin_edge [expr {[dict get $instance start] ? "fall" : "rise"}]
        set drive_edge [expr {[dict get $instance start] ? "rise" : "fall"}]
        set node "v(pin_${tag}_$pin)"
        lassign [expr {$pin_edge eq "rise" ? [list $low $high] : [list $high $low]}] pin_first pin_second
        lassign [expr {$edge_name eq "rise" ? [list $low $high] : [list $high $low]}] first second
        lappend lines \
            "meas tran d_$tag trig v(drive_$tag) val=$half $drive_edge=1 targ $out val=$half $edge_name=1" \
            "meas tran p_$tag trig $node val=$half $pin_edge=1 targ $out val=$half $edge_name=1" \
            "meas tran ps_$tag trig $node val=$pin_first $pin_edge=1 targ $node val=$pin_second $pin_edge=1" \
            "meas tran s_$tag trig $out val=$first $edge_name=1 targ $out val=$second $edge_name=1" \
            "meas tran q_$tag integ i(vdd_$tag) from=0 to=$stop" \
            "meas tran ie_$tag find i(vdd_$tag) at=$stop" \
            "meas tran qv_$tag integ i(vinv_$tag) from=0 to=$stop" \
            "meas tran iv_$tag find i(vinv_$tag) at=$stop"
        set k 0
        foreach other [dict keys [dict get $instance before]] {
            set level "v(out_${tag}_[lsearch -exact $outputs $other])"
            lappend lines "meas tran vb_${tag}_$k find $level at=[hadra::char::seconds [expr {0.99 * $edge}]]" \
                "meas tran ve_${tag}_$k find $level at=$stop"
            incr k
        }
    }
    return $lines
}

# Write the deck of the typical corner
#
# One ngspice process holds the operating points of every input state for
# leakage and the transient of the driven instances. A cell whose leakage
# takes a process of its own (hadra::char::leakage_apart) leaves its
# states out. The transfer curves run apart, one deck an arc
# (supply::noise).
proc hadra::sizing::typical_deck {path model ports instances vdd header netlist options} {
    variable driver
    set cell [dict get $model module]
    set leakage [expr {![hadra::char::leakage_apart $model]}]
    set lines [list "* sizing bench $cell" ".include $header" ".include $options" ".include $netlist" \
        ".option method=gear chgtol=1e-16 trtol=0.15" {*}$driver "vhigh high 0 $vdd"]
    lappend lines {*}[driven_lines $model $ports $instances $vdd]
    if {$leakage} {
        lappend lines {*}[hadra::char::leakage_lines $model $ports $vdd]
    }
    lappend lines .control op
    if {$leakage} {
        set count [llength [hadra::function::states [dict get $model inputs]]]
        for {set k 0} {$k < $count} {incr k} {
            lappend lines "let leak_$k = -$vdd * (i(vleak_$k) + i(vlh_$k))" "print leak_$k"
        }
    }
    lappend lines "destroy all"
    lappend lines {*}[transient_lines $model $instances $vdd] quit .endc .end
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Reduce the transient's measures
#
# Returns a dict of delay_ns (worst from the ramp), energy_j (mean supply
# energy of an output transition, the input inverters' included),
# input_j (the inverters' part) and arcs, a list of one dict per instance
# with its name, arc, edge, delay_ns, pin_delay_ns, pin_slew_ns, slew_ns,
# energy_j and input_j.
# An output off its rail before the edge or at the end, or an edge slower
# than a fifth of the window, fails.
proc hadra::sizing::reduce {values instances vdd} {
    variable window_ns
    variable settle_band
    set stop [expr {0.9999 * $window_ns * 1e-9}]
    set band [expr {$settle_band * $vdd}]
    set worst 0.0
    set energy 0.0
    set input 0.0
    set arcs {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        set what "arc [hadra::function::arc_name [dict get $instance arc]] ([dict get $instance edge])"
        foreach key {d p ps s q ie qv iv} {
            set $key [hadra::spice::value $values ${key}_$tag sizing]
        }
        set k 0
        dict for {output level} [dict get $instance before] {
            foreach {key want when} [list vb $level "before the edge" \
                    ve [dict get $instance after $output] "at the end of the window"] {
                set volts [hadra::spice::value $values ${key}_${tag}_$k sizing]
                if {abs($volts - $want * $vdd) > $band} {
                    error [format "sizing: %s has %s at %.3f V %s, not within %.3f V of its rail" \
                        $what $output $volts $when $band]
                }
            }
            incr k
        }
        if {$d <= 0 || $p <= 0 || $ps <= 0 || $s <= 0} {
            error "sizing: $what has a delay or slew that is not above zero"
        }
        if {$d + $s > 0.2 * $window_ns * 1e-9} {
            error [format "sizing: %s takes %.4g ns with its slew, over a fifth of the %g ns window" \
                $what [expr {($d + $s) * 1e9}] $window_ns]
        }
        set cell_j [expr {-$vdd * ($q - $ie * $stop)}]
        set driver_j [expr {-$vdd * ($qv - $iv * $stop)}]
        set energy [expr {$energy + $cell_j + $driver_j}]
        set input [expr {$input + $driver_j}]
        set worst [expr {max($worst, $d * 1e9)}]
        lappend arcs [dict create name [hadra::function::arc_name [dict get $instance arc]] \
            arc [dict get $instance arc] edge [dict get $instance edge] delay_ns [expr {$d * 1e9}] \
            pin_delay_ns [expr {$p * 1e9}] pin_slew_ns [expr {$ps * 1e9}] slew_ns [expr {$s * 1e9}] \
            energy_j [expr {$cell_j + $driver_j}] input_j $driver_j]
    }
    set count [llength $instances]
    return [dict create delay_ns $worst energy_j [expr {$energy / $count}] \
        input_j [expr {$input / $count}] arcs $arcs]
}

# Measure a cell at the typical corner
#
# Returns the figures of reduce with leakage_w (mean over the input
# states), leakage_states (a dict of each input state, as a dict of pin to
# level, to its leakage in W) and nm_v (the least noise margin).
proc hadra::sizing::typical {folder model netlist} {
    set corner [hadra::char::corner tt]
    set vdd [dict get $corner vdd]
    set cell [dict get $model module]
    file mkdir $folder
    set header [hadra::corner::header [file join $folder header_tt.spice] \
        [dict get $corner process] [dict get $corner temp] $vdd]
    set ports [hadra::spice::ports $netlist $cell sizing]
    set arcs [hadra::function::arcs $model]
    set instances [hadra::function::edges $model $arcs sizing]
    set deck [file join $folder typical.sp]
    set options [file join $::hadra::sizing::root char options.spice]
    typical_deck $deck $model $ports $instances $vdd $header [file normalize $netlist] $options
    set values [hadra::spice::values [hadra::spice::run $deck sizing]]

    # take leakage from a deck of its own where the states are many
    if {[hadra::char::leakage_apart $model]} {
        set values [dict merge $values [hadra::char::leakage_values [file join $folder leakage] $model $ports \
            $vdd $header [file normalize $netlist] $options sizing]]
    }

    set result [reduce $values $instances $vdd]
    set leakage [hadra::char::leakage $values $model]
    set total 0.0
    foreach {state watts} $leakage {
        set total [expr {$total + $watts}]
    }
    dict set result leakage_w [expr {$total / ([llength $leakage] / 2)}]
    dict set result leakage_states $leakage
    set noise_folder [file join $folder noise_tt]
    file mkdir $noise_folder
    set noise [supply::least [supply::noise $noise_folder $model $ports $arcs $vdd \
        [list $header $options [file normalize $netlist]]]]
    dict set result nm_v [dict get $noise nm_v]
    dict set result nm_worst [dict get $noise worst]
    return $result
}

# Return the least noise margin at the slow corner
proc hadra::sizing::slow_noise {folder model netlist} {
    set corner [hadra::char::corner ss]
    set vdd [dict get $corner vdd]
    file mkdir $folder
    set header [hadra::corner::header [file join $folder header_ss.spice] \
        [dict get $corner process] [dict get $corner temp] $vdd]
    set ports [hadra::spice::ports $netlist [dict get $model module] sizing]
    set includes [list $header [file join $::hadra::sizing::root char options.spice] [file normalize $netlist]]
    set noise [supply::least [supply::noise $folder $model $ports [hadra::function::arcs $model] $vdd $includes]]
    return [dict get $noise nm_v]
}

# Hold every output to its rail at ff, sf and fs
#
# Returns a dict of misses (the first miss of each corner that has one)
# and worst (the worst distance from a rail, in V).
proc hadra::sizing::full_rail {folder model netlist} {
    set cells [list [dict create cell [dict get $model module] model $model netlist $netlist]]
    set misses {}
    set worst 0.0
    foreach process $::skew::processes {
        set judgement [skew::judge [skew::measure $folder $process $cells] $::skew::vdd]
        set worst [expr {max($worst, [dict get $judgement worst_v])}]
        if {[llength [dict get $judgement misses]]} {
            lappend misses [lindex [dict get $judgement misses] 0]
        }
    }
    return [dict create misses $misses worst $worst]
}

# Return the load slopes of the drive bench at one corner
proc hadra::sizing::slopes {folder model netlist corner_name} {
    set corner [hadra::char::corner $corner_name]
    file mkdir $folder
    set header [hadra::corner::header [file join $folder header_$corner_name.spice] \
        [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]
    return [drive::run $folder $model [file normalize $netlist] $header [dict get $corner vdd] \
        [file join $::hadra::sizing::root char options.spice]]
}

# Return the objective from delay, switching energy and leakage
#
# J = E D with E = E_switch + P_leak x 20 D, in fJ ns.
proc hadra::sizing::objective {delay_ns energy_j leakage_w} {
    variable cycle_delays
    foreach {name value} [list delay $delay_ns energy $energy_j leakage $leakage_w] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value < 0} {
            error "sizing: $name '$value' is not a number at or above zero"
        }
    }
    set energy_fj [expr {$energy_j * 1e15 + $leakage_w * $cycle_delays * $delay_ns * 1e-9 * 1e15}]
    return [expr {$energy_fj * $delay_ns}]
}
