# Characteriser tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root char characterise.tcl]
set cases [file join $root tests cases]
cd $root
set xor2_model [hadra::function::read_model [file join $root cells hadra_xor2_1 hadra_xor2_1.v]]
set xor2_arcs [hadra::function::arcs $xor2_model]

# slowest
set arc_low {A X {B 0} positive}
set arc_high {A X {B 1} positive}
set pair_groups [dict create {A X positive} [list $arc_low $arc_high]]

# Build the delays of the two side states from {rise fall} pairs
proc pair_delays {low high} {
    global arc_low arc_high
    dict create $arc_low [dict create rise [lindex $low 0] fall [lindex $low 1]] \
        $arc_high [dict create rise [lindex $high 0] fall [lindex $high 1]]
}

test char-1.1 {the longer delay is picked on each edge, in either order} -body {
    list [hadra::char::slowest $pair_groups [pair_delays {210 190} {200 195}]] \
        [hadra::char::slowest $pair_groups [pair_delays {200 195} {210 190}]]
} -result {{{A X positive rise} {A X {B 0} positive} {A X positive fall} {A X {B 1} positive}}\
    {{A X positive rise} {A X {B 1} positive} {A X positive fall} {A X {B 0} positive}}}

test char-1.2 {the groups are swapped and the same delays win} -body {
    set groups [dict create {A X positive} [list $arc_high $arc_low]]
    hadra::char::slowest $groups [pair_delays {210 190} {200 195}]
} -result {{A X positive rise} {A X {B 0} positive} {A X positive fall} {A X {B 1} positive}}

test char-1.3 {of equal delays the first is kept} -body {
    list [hadra::char::slowest $pair_groups [pair_delays {200 190} {200 190}]] \
        [hadra::char::slowest [dict create {A X positive} [list $arc_high $arc_low]] \
            [pair_delays {200 190} {200 190}]]
} -result {{{A X positive rise} {A X {B 0} positive} {A X positive fall} {A X {B 0} positive}}\
    {{A X positive rise} {A X {B 1} positive} {A X positive fall} {A X {B 1} positive}}}

test char-1.4 {a missing delay fails} -body {
    set delays [pair_delays {210 190} {200 195}]
    dict unset delays $arc_high fall
    hadra::char::slowest $pair_groups $delays
} -returnCodes error -result {char: no fall delay for arc A to X with B=1}

test char-1.5 {a zero, negative or garbled delay fails in either place} -body {
    set results {}
    foreach bad {0 0.0 -5 1.6e-0x7 {} nan inf} {
        foreach delays [list [pair_delays [list $bad 190] {200 195}] [pair_delays {210 190} [list 200 $bad]]] {
            lappend results [list [catch {hadra::char::slowest $pair_groups $delays} message] $message]
        }
    }
    join $results \n
} -result [join {
    {1 {char: arc A to X with B=0 has a rise delay '0', not a number above zero}}
    {1 {char: arc A to X with B=1 has a fall delay '0', not a number above zero}}
    {1 {char: arc A to X with B=0 has a rise delay '0.0', not a number above zero}}
    {1 {char: arc A to X with B=1 has a fall delay '0.0', not a number above zero}}
    {1 {char: arc A to X with B=0 has a rise delay '-5', not a number above zero}}
    {1 {char: arc A to X with B=1 has a fall delay '-5', not a number above zero}}
    {1 {char: arc A to X with B=0 has a rise delay '1.6e-0x7', not a number above zero}}
    {1 {char: arc A to X with B=1 has a fall delay '1.6e-0x7', not a number above zero}}
    {1 {char: arc A to X with B=0 has a rise delay '', not a number above zero}}
    {1 {char: arc A to X with B=1 has a fall delay '', not a number above zero}}
    {1 {char: arc A to X with B=0 has a rise delay 'nan', not a number above zero}}
    {1 {char: arc A to X with B=1 has a fall delay 'nan', not a number above zero}}
    {1 {char: arc A to X with B=0 has a rise delay 'inf', not a number above zero}}
    {1 {char: arc A to X with B=1 has a fall delay 'inf', not a number above zero}}
} \n]

test char-1.6 {arc_groups keeps each input, output and sense apart} -body {
    hadra::char::arc_groups $xor2_arcs
} -result {{A X positive} {{A X {B 0} positive}} {A X negative} {{A X {B 1} negative}}\
    {B X positive} {{B X {A 0} positive}} {B X negative} {{B X {A 1} negative}}}

# chosen_instances
#
# X = A holds for either level of B, so both side states of A give
# instances, and the chosen dict picks one for each edge.
set follow_model [dict create module follow inputs {A B} outputs X power {} expressions {X {pin A}}]

# List the tag, side state and edge of each chosen instance
proc chosen_of {rise fall} {
    global follow_model
    set chosen [dict create {A X positive rise} $rise {A X positive fall} $fall]
    lassign [hadra::char::chosen_instances $follow_model $chosen] instances keys
    list [lmap instance $instances {
        list [dict get $instance tag] [lindex [dict get $instance arc] 2] [dict get $instance edge]
    }] [lmap key $keys {list [lindex $key 0 2] [lindex $key 1]}]
}

test char-1.7 {each edge takes the instance of its own chosen side state, in either order} -body {
    list [chosen_of $arc_low $arc_high] [chosen_of $arc_high $arc_low]
} -result {{{{0_rise {B 0} rise} {1_fall {B 1} fall}} {{{B 0} rise} {{B 1} fall}}}\
    {{{0_rise {B 1} rise} {1_fall {B 0} fall}} {{{B 1} rise} {{B 0} fall}}}}

test char-1.8 {one side state chosen for both edges gives both instances of it} -body {
    chosen_of $arc_high $arc_high
} -result {{{0_rise {B 1} rise} {0_fall {B 1} fall}} {{{B 1} rise} {{B 1} fall}}}

test char-1.9 {a chosen dict without an edge fails} -body {
    hadra::char::chosen_instances $follow_model [dict create {A X positive rise} $arc_low]
} -returnCodes error -result {char: no side state is chosen for A to X, positive, fall}

# reduce and leakage
set one_arc [hadra::function::edges $xor2_model [list $arc_low] test]
set point [dict create slew_ns 50.0 load_ff 5.0 window_ns 10000.0]

# Build the measure lines of one transient as ngspice prints them
#
# Each output of each instance sits on the rail that the function gives
# it. levels overrides an output level, as a dict of vb_TAG_K or ve_TAG_K
# to volts; drop leaves a measure out and replace gives one a raw value.
proc measure_text {{levels {}} {drop ""} {replace {}} {instances ""}} {
    global one_arc
    if {$instances eq ""} {
        set instances $one_arc
    }
    set lines {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        set measures [dict create \
            d_$tag "2.011168e-07 targ=  2.021168e-04 trig=  2.000000e-04" \
            s_$tag "1.500000e-07 targ=  2.022000e-04 trig=  2.020500e-04" \
            q_$tag "-1.20000e-14 from=  0.00000e+00 to=  9.99900e-06" \
            ie_$tag -1.000000e-11 \
            qi_$tag "-1.50000e-15 from=  0.00000e+00 to=  9.99900e-06" \
            ii_$tag 0.000000e+00]
        set k 0
        foreach output [dict keys [dict get $instance before]] {
            foreach key {vb ve} side {before after} {
                set stem ${key}_${tag}_$k
                dict set measures $stem [expr {[dict exists $levels $stem] ? [dict get $levels $stem] \
                    : [lindex {1.000000e-05 4.999900e-01} [dict get $instance $side $output]]}]
            }
            incr k
        }
        dict for {stem value} $measures {
            set name ${stem}_p
            if {[dict exists $replace $name]} {
                set value [dict get $replace $name]
            }
            if {$name ne $drop} {
                lappend lines [format "%-20s=  %s" $name $value]
            }
        }
    }
    return [join $lines \n]
}

# Reduce measure text of the one arc, or of other instances, at the point
proc reduce_text {text {instances ""}} {
    global one_arc point
    if {$instances eq ""} {
        set instances $one_arc
    }
    hadra::char::reduce [hadra::spice::values $text] $instances 0.5 $point p
}

test char-2.1 {clean measures reduce to delay, slew, energy, internal energy and input capacitance} -body {
    dict map {tag figures} [reduce_text [measure_text]] {
        dict map {name value} $figures {format %.6g $value}
    }
} -result {0_rise {delay_ns 201.117 slew_ns 150 energy_j 5.95e-15 internal_j 4.7e-15 input_c 3e-15}\
    0_fall {delay_ns 201.117 slew_ns 150 energy_j 5.95e-15 internal_j 5.95e-15 input_c 3e-15}}

test char-2.2 {a missing measure fails} -body {
    reduce_text [measure_text {} ve_0_fall_0_p]
} -returnCodes error -result {char: measure ve_0_fall_0_p is missing from the ngspice output}

test char-2.3 {an output cut inside a value in the middle of the measures fails} -body {
    set text [measure_text]
    set cut [expr {[string first "-1.20000e-14" $text [string first q_0_fall_p $text]] + 4}]
    puts "    cut after '[lindex [split [string range $text 0 $cut] \n] end]'"
    reduce_text [string range $text 0 $cut]
} -returnCodes error -result {char: measure ie_0_fall_p is missing from the ngspice output}

test char-2.4 {a garbled or nan delay fails} -body {
    lmap value {1.6e-0x7 nan} {
        list [catch {reduce_text [measure_text {} "" [list d_0_rise_p $value]]} message] $message
    }
} -result {{1 {char: measure d_0_rise_p is missing from the ngspice output}}\
    {1 {char: measure d_0_rise_p is missing from the ngspice output}}}

test char-2.5 {a garbled or nan charge fails} -body {
    lmap value {-1.2e-1x4 nan} {
        list [catch {reduce_text [measure_text {} "" [list q_0_fall_p $value]]} message] $message
    }
} -result {{1 {char: measure q_0_fall_p is missing from the ngspice output}}\
    {1 {char: measure q_0_fall_p is missing from the ngspice output}}}

test char-2.6 {an output 0.049 V off its rail passes on every check} -body {
    set levels {vb_0_rise_0 0.049 ve_0_rise_0 0.451 vb_0_fall_0 0.451 ve_0_fall_0 0.049}
    dict keys [reduce_text [measure_text $levels]]
} -result {0_rise 0_fall}

test char-2.7 {an output 0.051 V off its rail fails before the edge and at the end} -body {
    set results {}
    foreach {name volts} {vb_0_rise_0 0.051 ve_0_rise_0 0.449 vb_0_fall_0 0.449 ve_0_fall_0 0.051} {
        lappend results [list [catch {reduce_text [measure_text [list $name $volts]]} message] $message]
    }
    join $results \n
} -result [join {
    {1 {char: arc A to X with B=0 (rise) at p has X at 0.051 V before the edge, not within 0.050 V of its rail}}
    {1 {char: arc A to X with B=0 (rise) at p has X at 0.449 V at the end of the window, not within 0.050 V of its rail}}
    {1 {char: arc A to X with B=0 (fall) at p has X at 0.449 V before the edge, not within 0.050 V of its rail}}
    {1 {char: arc A to X with B=0 (fall) at p has X at 0.051 V at the end of the window, not within 0.050 V of its rail}}
} \n]

test char-2.8 {an output on the wrong rail fails} -body {
    reduce_text [measure_text {vb_0_rise_0 0.5 ve_0_rise_0 0.0}]
} -returnCodes error -result {char: arc A to X with B=0 (rise) at p has X at 0.500 V before the edge, not within 0.050 V of its rail}

test char-2.9 {a zero delay or slew fails} -body {
    lmap name {d_0_rise_p s_0_fall_p} {
        list [catch {reduce_text [measure_text {} "" [list $name 0.000000e+00]]} message] $message
    }
} -result {{1 {char: arc A to X with B=0 (rise) at p has a delay or slew that is not above zero}}\
    {1 {char: arc A to X with B=0 (fall) at p has a delay or slew that is not above zero}}}

# reduce with two outputs
#
# char_pair gives X = A and Y = A, char_and_or X = A & B and Y = A | B,
# and the inverse pair below X = A and Y = !A. Every transient draws the
# same 5.95 fJ from the supply, with 5 fF on each output.
set pair_model [hadra::function::read_model [file join $cases char_pair.v]]
set pair_instances [hadra::function::edges $pair_model [hadra::function::arcs $pair_model] test]
set inverse_model [dict create module char_inverse inputs A outputs {X Y} power {} \
    expressions {X {pin A} Y {not {pin A}}}]
set inverse_instances [hadra::function::edges $inverse_model [hadra::function::arcs $inverse_model] test]
set and_or_model [hadra::function::read_model [file join $cases char_and_or.v]]
set and_or_instances [hadra::function::edges $and_or_model [hadra::function::arcs $and_or_model] test]

# Reduce clean measures of some instances to each tag's internal energy
proc internal_of {instances} {
    dict map {tag figures} [reduce_text [measure_text {} "" {} $instances] $instances] {
        format %.6g [dict get $figures internal_j]
    }
}

test char-2.10 {two outputs that rise together give up both C V2 and share the rest} -body {
    internal_of $pair_instances
} -result {0_rise 1.725e-15 0_fall 2.975e-15 1_rise 1.725e-15 1_fall 2.975e-15}

test char-2.11 {one output rising as the other falls gives up one C V2, shared} -body {
    internal_of $inverse_instances
} -result {0_rise 2.35e-15 0_fall 2.35e-15 1_rise 2.35e-15 1_fall 2.35e-15}

test char-2.12 {an output held high or low takes no share} -body {
    puts "    arcs: [lmap instance $and_or_instances {
        list [dict get $instance tag] [hadra::function::arc_name [dict get $instance arc]]
    }]"
    internal_of $and_or_instances
} -result {0_rise 4.7e-15 0_fall 5.95e-15 1_rise 4.7e-15 1_fall 5.95e-15\
    2_rise 4.7e-15 2_fall 5.95e-15 3_rise 4.7e-15 3_fall 5.95e-15}

test char-2.13 {the other output 0.049 V off its rail passes, before the edge and at the end} -body {
    set levels {vb_0_rise_1 0.049 ve_0_rise_1 0.451 vb_1_fall_0 0.451 ve_1_fall_0 0.049}
    dict keys [reduce_text [measure_text $levels "" {} $pair_instances] $pair_instances]
} -result {0_rise 0_fall 1_rise 1_fall}

test char-2.14 {the other output 0.051 V off its rail fails, on either arc} -body {
    set results {}
    foreach {name volts} {vb_0_rise_1 0.051 ve_0_rise_1 0.449 vb_1_fall_0 0.449 ve_1_fall_0 0.051} {
        lappend results [list [catch {
            reduce_text [measure_text [list $name $volts] "" {} $pair_instances] $pair_instances
        } message] $message]
    }
    join $results \n
} -result [join {
    {1 {char: arc A to X (rise) at p has Y at 0.051 V before the edge, not within 0.050 V of its rail}}
    {1 {char: arc A to X (rise) at p has Y at 0.449 V at the end of the window, not within 0.050 V of its rail}}
    {1 {char: arc A to Y (fall) at p has X at 0.449 V before the edge, not within 0.050 V of its rail}}
    {1 {char: arc A to Y (fall) at p has X at 0.051 V at the end of the window, not within 0.050 V of its rail}}
} \n]

test char-2.15 {an output held on the wrong rail fails} -body {
    lmap levels {{vb_0_rise_1 0.0 ve_0_rise_1 0.0} {vb_2_fall_0 0.5 ve_2_fall_0 0.5}} {
        list [catch {
            reduce_text [measure_text $levels "" {} $and_or_instances] $and_or_instances
        } message] $message
    }
} -result {{1 {char: arc A to X with B=1 (rise) at p has Y at 0.000 V before the edge, not within 0.050 V of its rail}}\
    {1 {char: arc A to Y with B=0 (fall) at p has X at 0.500 V before the edge, not within 0.050 V of its rail}}}

test char-2.16 {a missing or garbled level of the other output fails} -body {
    list [list [catch {reduce_text [measure_text {} ve_1_fall_0_p {} $pair_instances] $pair_instances} message] \
            $message] \
        [list [catch {reduce_text [measure_text {} "" {vb_0_rise_1_p 1.6e-0x7} $pair_instances] \
            $pair_instances} message] $message]
} -result {{1 {char: measure ve_1_fall_0_p is missing from the ngspice output}}\
    {1 {char: measure vb_0_rise_1_p is missing from the ngspice output}}}

set leakage_lines {leak_0 = 4.434344e-12 leak_1 = 4.421244e-12 leak_2 = 3.013220e-12 leak_3 = 6.058157e-12}

# Build the printed leakage lines, with one replaced or left out
proc leakage_text {{replace {}} {drop ""}} {
    global leakage_lines
    set lines {}
    foreach {name - value} $leakage_lines {
        if {[dict exists $replace $name]} {
            set value [dict get $replace $name]
        }
        if {$name ne $drop} {
            lappend lines "$name = $value"
        }
    }
    return [join $lines \n]
}

test char-3.1 {printed leakage is read for every input state} -body {
    hadra::char::leakage [hadra::spice::values [leakage_text]] $xor2_model
} -result {{A 0 B 0} 4.434344e-12 {A 0 B 1} 4.421244e-12 {A 1 B 0} 3.013220e-12 {A 1 B 1} 6.058157e-12}

test char-3.2 {a missing state fails} -body {
    hadra::char::leakage [hadra::spice::values [leakage_text {} leak_2]] $xor2_model
} -returnCodes error -result {char: measure leak_2 is missing from the ngspice output}

test char-3.3 {an output cut inside a value in the middle of the states fails} -body {
    set text [leakage_text]
    set cut [expr {[string first "3.013220e-12" $text] + 3}]
    puts "    cut after '[lindex [split [string range $text 0 $cut] \n] end]'"
    hadra::char::leakage [hadra::spice::values [string range $text 0 $cut]] $xor2_model
} -returnCodes error -result {char: measure leak_3 is missing from the ngspice output}

test char-3.4 {a garbled or nan state fails} -body {
    lmap value {1.6e-0x7 nan -nan inf} {
        list [catch {hadra::char::leakage [hadra::spice::values [leakage_text [list leak_1 $value]]] \
            $xor2_model} message] $message
    }
} -result {{1 {char: measure leak_1 is missing from the ngspice output}}\
    {1 {char: measure leak_1 is missing from the ngspice output}}\
    {1 {char: measure leak_1 is missing from the ngspice output}}\
    {1 {char: measure leak_1 is missing from the ngspice output}}}

test char-3.5 {a state that draws below zero fails} -body {
    hadra::char::leakage [hadra::spice::values [leakage_text {leak_3 -1.000000e-15}]] $xor2_model
} -returnCodes error -result {char: input state 3 draws -1e-15 W, below zero}

# internal_energy
test char-4.1 {one output gives up the load's C V2 on its rise and keeps its energy on its fall} -body {
    list [format %.4g [hadra::char::internal_energy 5.15e-15 20e-15 0.5 {X 0} {X 1}]] \
        [format %.4g [hadra::char::internal_energy 0.43e-15 20e-15 0.5 {X 1} {X 0}]]
} -result {1.5e-16 4.3e-16}

test char-4.2 {the load and supply scale the rise alone} -body {
    list [format %.4g [hadra::char::internal_energy 2.0e-14 10e-15 1.0 {X 0} {X 1}]] \
        [format %.4g [hadra::char::internal_energy 2.0e-14 10e-15 1.0 {X 1} {X 0}]]
} -result {1e-14 2e-14}

test char-4.3 {two outputs that rise give up both C V2 and split the rest, and two that fall split all} -body {
    list [format %.4g [hadra::char::internal_energy 12e-15 20e-15 0.5 {X 0 Y 0} {X 1 Y 1}]] \
        [format %.4g [hadra::char::internal_energy 12e-15 20e-15 0.5 {X 1 Y 1} {X 0 Y 0}]]
} -result {1e-15 6e-15}

test char-4.4 {one output rising and one falling give up one C V2, in either order} -body {
    list [format %.4g [hadra::char::internal_energy 12e-15 20e-15 0.5 {X 0 Y 1} {X 1 Y 0}]] \
        [format %.4g [hadra::char::internal_energy 12e-15 20e-15 0.5 {X 1 Y 0} {X 0 Y 1}]]
} -result {3.5e-15 3.5e-15}

test char-4.5 {an output that holds high or low takes no share, in either place} -body {
    lmap pair {{{X 0 Y 1} {X 1 Y 1}} {{X 0 Y 0} {X 1 Y 0}} {{X 1 Y 0} {X 1 Y 1}} {{X 0 Y 0} {X 0 Y 1}}} {
        format %.4g [hadra::char::internal_energy 12e-15 20e-15 0.5 {*}$pair]
    }
} -result {7e-15 7e-15 7e-15 7e-15}

test char-4.6 {no output switching fails} -body {
    hadra::char::internal_energy 12e-15 20e-15 0.5 {X 1 Y 0} {X 1 Y 0}
} -returnCodes error -result {char: no output switches on the edge}

test char-4.7 {a level other than 0 or 1, or an output missing on one side, fails} -body {
    lmap pair {{{X 0 Y 2} {X 1 Y 0}} {{X 0 Y 0} {X high Y 0}} {{X 0 Y 0} {X 1}} {{X 0} {X 1 Y 0}}} {
        list [catch {hadra::char::internal_energy 12e-15 20e-15 0.5 {*}$pair} message] $message
    }
} -result {{1 {char: output Y has the level '2', not 0 or 1}}\
    {1 {char: output X has the level 'high', not 0 or 1}}\
    {1 {char: outputs before the edge (X Y) are not those after it (X)}}\
    {1 {char: outputs before the edge (X) are not those after it (X Y)}}}

test char-4.8 {a garbled or nan supply energy fails} -body {
    lmap energy {1.2e-1x4 nan {}} {
        list [catch {hadra::char::internal_energy $energy 20e-15 0.5 {X 0} {X 1}} message] $message
    }
} -result {{1 {char: supply energy '1.2e-1x4' is not a number}}\
    {1 {char: supply energy 'nan' is not a number}}\
    {1 {char: supply energy '' is not a number}}}

# grid and geometric

# Build the probe of one cell from input capacitances and {least slope} slews
proc probe_of {inputs slews} {
    dict create input_ff $inputs slews $slews
}

set probe_one [probe_of {A 2.0 B 2.5} {{A rise} {20.0 3.0} {A fall} {30.0 2.0}}]
set probe_two [probe_of {A 1.5} {{A rise} {10.0 4.0}}]

test char-5.1 {the fastest and slowest slews come from either cell, in either order} -body {
    list [hadra::char::grid [dict create one $probe_one two $probe_two]] \
        [hadra::char::grid [dict create two $probe_two one $probe_one]]
} -result {{slews_ns {10.0 18.5 34.4 63.7 118.0} loads_ff {1.0 2.3 5.29 12.2 28.0}}\
    {slews_ns {10.0 18.5 34.4 63.7 118.0} loads_ff {1.0 2.3 5.29 12.2 28.0}}}

test char-5.2 {the edges of one cell are searched in either order} -body {
    set reversed [probe_of {A 2.0 B 2.5} {{A fall} {30.0 2.0} {A rise} {20.0 3.0}}]
    list [dict get [hadra::char::grid [dict create one $probe_one]] slews_ns] \
        [dict get [hadra::char::grid [dict create one $reversed]] slews_ns]
} -result {{20.0 30.0 44.9 67.4 101.0} {20.0 30.0 44.9 67.4 101.0}}

test char-5.3 {the load range runs to a fanout of eight of the largest input with its wire} -body {
    lmap inputs {{A 2.0 B 2.5} {A 2.5 B 2.0} {A 4.0 B 0.5}} {
        dict get [hadra::char::grid [dict create one [probe_of $inputs {{A rise} {20.0 3.0}}] two $probe_two]] \
            loads_ff
    }
} -result {{1.0 2.3 5.29 12.2 28.0} {1.0 2.3 5.29 12.2 28.0} {1.0 2.51 6.32 15.9 40.0}}

test char-5.4 {no probe, or no input capacitance above zero, fails} -body {
    list [list [catch {hadra::char::grid {}} message] $message] \
        [list [catch {hadra::char::grid [dict create one [probe_of {A 0.0} {{A rise} {20.0 3.0}}]]} message] \
            $message]
} -result {{1 {char: no probe to set a grid from}} {1 {char: no input capacitance above zero in the probes}}}

test char-5.5 {geometric steps in equal ratios from low to high} -body {
    hadra::char::geometric 1.0 16.0 5
} -result {1.0 2.0 4.0 8.0 16.0}

test char-5.6 {geometric refuses low at or above high, and low at or below zero} -body {
    lmap range {{5.0 5.0} {6.0 5.0} {0.0 5.0} {-1.0 5.0} {nan 5.0}} {
        list [catch {hadra::char::geometric {*}$range 5} message] $message
    }
} -result {{1 {char: a grid needs 0 < low < high, not 5.0 to 5.0}}\
    {1 {char: a grid needs 0 < low < high, not 6.0 to 5.0}}\
    {1 {char: a grid needs 0 < low < high, not 0.0 to 5.0}}\
    {1 {char: a grid needs 0 < low < high, not -1.0 to 5.0}}\
    {1 {char: a grid needs 0 < low < high, not nan to 5.0}}}

# read_corners
test char-6.1 {the specification gives tt and ss} -body {
    hadra::char::read_corners [file join $root signoff hadra.limits.toml]
} -result {{name tt process tt vdd 0.5 temp 25} {name ss process ss vdd 0.5 temp -40}}

test char-6.2 {a line without an equals sign fails} -body {
    hadra::char::read_corners [file join $cases char_corners_garbled.toml]
} -returnCodes error -match glob -result {char: */char_corners_garbled.toml:13: cannot read 'vdd 0.5'}

test char-6.3 {a corner without its temperature fails} -body {
    hadra::char::read_corners [file join $cases char_corners_no_temp.toml]
} -returnCodes error -match glob -result {char: */char_corners_no_temp.toml:10: corner has no temp}

test char-6.4 {an unknown corner key fails} -body {
    hadra::char::read_corners [file join $cases char_corners_unknown_key.toml]
} -returnCodes error -match glob -result {char: */char_corners_unknown_key.toml:9: unknown corner key supply}

test char-6.5 {a file without a corner fails} -body {
    hadra::char::read_corners [file join $cases char_corners_none.toml]
} -returnCodes error -match glob -result {char: */char_corners_none.toml has no corner}

test char-6.6 {a table line with an unmatched bracket fails} -body {
    hadra::char::read_corners [file join $cases char_corners_open_table.toml]
} -returnCodes error -match glob -result {char: */char_corners_open_table.toml:10: cannot read '\[\[corner\]'}

test char-6.7 {a missing file fails} -body {
    hadra::char::read_corners [file join $cases missing.toml]
} -returnCodes error -match glob -result {char: */missing.toml not found}

# next_window
test char-7.1 {a window just under 20 delays is run again in 20 delays} -body {
    hadra::char::next_window 1999.9 100.0
} -result 2000.0

test char-7.2 {a window of 20 delays fits} -body {
    list [hadra::char::next_window 2000.0 100.0] [hadra::char::next_window 2000.1 100.0]
} -result {{} {}}

test char-7.3 {a window of 40 delays fits} -body {
    list [hadra::char::next_window 4000.0 100.0] [hadra::char::next_window 3999.9 100.0]
} -result {{} {}}

test char-7.4 {a window just over 40 delays is run again in 20 delays} -body {
    hadra::char::next_window 4000.1 100.0
} -result 2000.0

test char-7.5 {a window or edge that is not a positive number fails} -body {
    lmap pair {{2000.0 0} {2000.0 -5} {2000.0 1.6e-0x7} {0 100.0} {{} 100.0}} {
        list [catch {hadra::char::next_window {*}$pair} message] $message
    }
} -result {{1 {char: slowest edge '0' is not a positive number}}\
    {1 {char: slowest edge '-5' is not a positive number}}\
    {1 {char: slowest edge '1.6e-0x7' is not a positive number}}\
    {1 {char: window '0' is not a positive number}}\
    {1 {char: window '' is not a positive number}}}

# lib_name
test char-8.1 {the corners of the specification are named as the kit names its files} -body {
    list [hadra::corner::lib_name tt 25 0.5] [hadra::corner::lib_name ss -40 0.5]
} -result {hadra__tt_025C_0v50 hadra__ss_n40C_0v50}

test char-8.2 {a process that is not one of the five fails} -body {
    hadra::corner::lib_name nokit 25 0.5
} -returnCodes error -result {corner: process 'nokit' is not one of tt ss ff sf fs}

test char-8.3 {a fractional temperature fails} -body {
    lmap temp {25.5 -40.1} {
        list [catch {hadra::corner::lib_name tt $temp 0.5} message] $message
    }
} -result {{1 {corner: temperature 25.5 is not a whole number of degrees}}\
    {1 {corner: temperature -40.1 is not a whole number of degrees}}}

test char-8.4 {a garbled temperature or supply fails} -body {
    list [list [catch {hadra::corner::lib_name tt 2x5 0.5} message] $message] \
        [list [catch {hadra::corner::lib_name tt 25 0.5x} message] $message]
} -result {{1 {corner: temperature '2x5' is not a number}} {1 {corner: supply '0.5x' is not a number}}}

# transient_lines

# Return the level measures of one transient, as name and node
proc level_measures {model} {
    set instances [hadra::function::edges $model [hadra::function::arcs $model] test]
    set found {}
    foreach line [hadra::char::transient_lines $model $instances 0.5 $::point p] {
        if {[regexp {^meas tran (v[be]_\S+) find (\S+) at=} $line -> name node]} {
            lappend found "$name $node"
        }
    }
    return $found
}

test char-12.1 {every output of every instance is read before the edge and at the end} -body {
    level_measures $pair_model
} -result {{vb_0_rise_0_p v(out_0_rise_0)} {ve_0_rise_0_p v(out_0_rise_0)}\
    {vb_0_rise_1_p v(out_0_rise_1)} {ve_0_rise_1_p v(out_0_rise_1)}\
    {vb_0_fall_0_p v(out_0_fall_0)} {ve_0_fall_0_p v(out_0_fall_0)}\
    {vb_0_fall_1_p v(out_0_fall_1)} {ve_0_fall_1_p v(out_0_fall_1)}\
    {vb_1_rise_0_p v(out_1_rise_0)} {ve_1_rise_0_p v(out_1_rise_0)}\
    {vb_1_rise_1_p v(out_1_rise_1)} {ve_1_rise_1_p v(out_1_rise_1)}\
    {vb_1_fall_0_p v(out_1_fall_0)} {ve_1_fall_0_p v(out_1_fall_0)}\
    {vb_1_fall_1_p v(out_1_fall_1)} {ve_1_fall_1_p v(out_1_fall_1)}}

test char-12.2 {functions written in the other order than the ports read the same nodes} -body {
    # reduce takes the measures in the order of the functions and the
    # nodes follow the port order, so measure 0 of this model is Y
    set model [dict create module char_pair inputs A outputs {X Y} power {} expressions {Y {pin A} X {pin A}}]
    lrange [level_measures $model] 0 3
} -result {{vb_0_rise_0_p v(out_0_rise_1)} {ve_0_rise_0_p v(out_0_rise_1)}\
    {vb_0_rise_1_p v(out_0_rise_0)} {ve_0_rise_1_p v(out_0_rise_0)}}

# cell_entry

# Build the measured dict of char_pair at one point from four internal energies in J
proc pair_measured {x_rise x_fall y_rise y_fall} {
    set x {A X {} positive}
    set y {A Y {} positive}
    dict create grid {slews_ns {50.0} loads_ff {20.0}} \
        chosen [dict create {A X positive rise} $x {A X positive fall} $x {A Y positive rise} $y \
            {A Y positive fall} $y] \
        tables [dict create [list $x rise] [list [list [list 200.0 150.0 $x_rise 1e-15]]] \
            [list $x fall] [list [list [list 180.0 140.0 $x_fall 1e-15]]] \
            [list $y rise] [list [list [list 210.0 160.0 $y_rise 1e-15]]] \
            [list $y fall] [list [list [list 190.0 130.0 $y_fall 1e-15]]]]
}

# Return each output's internal energy entries of the pair, in fJ
proc pair_power {measured} {
    global pair_model
    set entry [hadra::char::cell_entry char_pair $pair_model 1.0 {leakage {}} $measured]
    dict map {output group} [dict get $entry outputs] {
        lmap power [dict get $group power] {
            list [dict get $power related] [dict get $power when] \
                [format %.4g [expr {1e3 * [lindex [dict get $power rise] 0 0]}]] \
                [format %.4g [expr {1e3 * [lindex [dict get $power fall] 0 0]}]]
        }
    }
}

test char-13.1 {each output's entry takes its own arc's internal energy on each edge, in either order} -body {
    list [pair_power [pair_measured 0.1e-15 0.2e-15 0.3e-15 0.4e-15]] \
        [pair_power [pair_measured 0.4e-15 0.3e-15 0.2e-15 0.1e-15]]
} -result {{X {{A {} 0.1 0.2}} Y {{A {} 0.3 0.4}}} {X {{A {} 0.4 0.3}} Y {{A {} 0.2 0.1}}}}

test char-13.2 {a missing table fails} -body {
    set measured [pair_measured 0.1e-15 0.2e-15 0.3e-15 0.4e-15]
    dict unset measured tables {{A Y {} positive} fall}
    pair_power $measured
} -returnCodes error -result {char: no fall table for arc A to Y of char_pair}

test char-13.3 {a garbled internal energy in a table fails} -body {
    pair_power [pair_measured 0.1e-15 0.2e-15 1.6e-0x7 0.4e-15]
} -returnCodes error -match glob -result {*non-numeric*}

# Energy cross-check
#
# A minimum buffer (tests/cases/char_buffer.spice) drives 20 fF at tt
# with a 50 ns slew. The characteriser's own deck and reduce give the
# internal energy of each output edge, and tests/cases/char_buffer_energy.sp
# integrates VPWR and VPB over one rise and one fall of its own.
set buffer_model [dict create module char_buffer inputs A outputs X power {} expressions {X {pin A}}]
set energy_point [dict create slew_ns 50.0 load_ff 20.0]

# Run the characteriser's deck and the check deck, returning internal energies in fJ
proc simulate_energy {} {
    global root cases buffer_model energy_point
    set folder [scratch char-energy]
    file mkdir $folder
    try {
        hadra::corner::header [file join $folder header.spice] tt 25 0.5
        set netlist [file join $folder char_buffer.spice]
        file copy [file join $cases char_buffer.spice] [file join $cases char_buffer_energy.sp] \
            [file join $root char options.spice] $folder

        # run the characteriser's deck at one point, first to find the
        # delay and slew of each edge and then in the window that
        # point_window gives them
        set ports [hadra::spice::ports $netlist char_buffer test]
        set instances [hadra::function::edges $buffer_model [hadra::function::arcs $buffer_model] test]
        set window 12000.0
        foreach pass {find measure} {
            set point [dict replace $energy_point window_ns $window]
            set deck [file join $folder $pass.sp]
            hadra::char::deck $deck $buffer_model $ports $instances 0.5 [file join $folder header.spice] \
                $netlist [file join $folder options.spice] [list e $point] 0
            set values [hadra::spice::values [hadra::spice::run $deck test]]
            set figures [hadra::char::reduce $values $instances 0.5 $point e]
            set next [hadra::char::next_window $window [hadra::char::slowest_edge $figures]]
            if {$next ne ""} {
                error "the characteriser's window of $window ns does not fit; it asks for $next ns"
            }
            if {$pass eq "measure"} {
                break
            }
            set probe [dict create]
            set keys {}
            foreach instance $instances {
                set key [list [dict get $instance arc] [dict get $instance edge]]
                lappend keys $key
                foreach kind {delay slew} {
                    dict set probe ${kind}s $key \
                        [list [dict get $figures [dict get $instance tag] ${kind}_ns] 0.0]
                }
            }
            set window [hadra::char::point_window $probe $keys [dict get $energy_point slew_ns] \
                [dict get $energy_point load_ff]]
        }
        puts [format "    characteriser's window %.0f ns" [dict get $point window_ns]]
        set characteriser [dict create]
        foreach instance $instances {
            dict set characteriser [dict get $instance edge] \
                [expr {1e15 * [dict get $figures [dict get $instance tag] internal_j]}]
        }

        # run the check deck
        set output [hadra::spice::run [file join $folder char_buffer_energy.sp] test]
        set check [dict create]
        foreach edge {rise fall} {
            set name internal_$edge
            if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $output -> value]
                    || ![regexp {^-?[0-9.]+e[-+][0-9]+$} $value]} {
                error "the check deck prints no number for $name"
            }
            dict set check $edge [expr {1e15 * $value}]
        }
        foreach {level name} {0.45 x_high 0.05 x_low} {
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> volts] || ![string is double -strict $volts]
                    || ($name eq "x_high" ? $volts < $level : $volts > $level)} {
                error "the check deck's output did not settle ($name)"
            }
        }
    } finally {
        file delete -force $folder
    }
    return [dict create characteriser $characteriser check $check]
}

# Return the energies, simulating once for the whole file
proc energies {} {
    global energy_result
    if {![info exists energy_result]} {
        set energy_result [list [catch {simulate_energy} result] $result]
    }
    lassign $energy_result code result
    return -code $code $result
}

# Check that one figure is within a share of another, printing both
proc within {figure reference share label} {
    set off [expr {100.0 * ($figure / $reference - 1)}]
    puts [format "    %s: %.4g fJ against %.4g fJ, %+.2f %%" $label $figure $reference $off]
    if {abs($off) > 100.0 * $share} {
        error [format "%s: %.4g fJ is %.1f %% off %.4g fJ" $label $figure $off $reference]
    }
}

test char-9.1 {the two edges of the check deck differ, so a swap would show} -body {
    set check [dict get [energies] check]
    puts [format "    check deck: rise %.4g fJ, fall %.4g fJ" [dict get $check rise] [dict get $check fall]]
    expr {abs([dict get $check rise] / [dict get $check fall] - 1) > 0.2}
} -result 1

test char-9.2 {the rise's internal energy is within 5 % of the check deck} -body {
    set both [energies]
    within [dict get $both characteriser rise] [dict get $both check rise] 0.05 "rise internal energy"
} -result {}

test char-9.3 {the fall's internal energy is within 5 % of the check deck} -body {
    set both [energies]
    within [dict get $both characteriser fall] [dict get $both check fall] 0.05 "fall internal energy"
} -result {}

test char-9.4 {rise plus fall is within 5 % of 0.58 fJ (Design review of the hadra plan, finding 6)} -body {
    set characteriser [dict get [energies] characteriser]
    within [expr {[dict get $characteriser rise] + [dict get $characteriser fall]}] 0.58 0.05 \
        "rise plus fall"
} -result {}

# Leakage at two values of gmin
#
# A minimum inverter (tests/cases/char_inverter.spice) at ss and -40 C,
# from the characteriser's leakage deck with char/options.spice and with
# a copy whose gmin is another value.
set inverter_model [dict create module char_inverter inputs A outputs Y power {} expressions {Y {not {pin A}}}]

# Run the leakage deck with a gmin and return the leakage of each state in W
proc leakage_at {gmin} {
    global root cases inverter_model
    set folder [scratch char-leakage-$gmin]
    file mkdir $folder
    try {
        hadra::corner::header [file join $folder header.spice] ss -40 0.5
        set options [file join $root char options.spice]
        if {$gmin ne "1e-18"} {
            set channel [open $options r]
            set text [read $channel]
            close $channel
            if {[regsub -all -line {^\.option gmin=1e-18$} $text ".option gmin=$gmin" text] != 1} {
                error "char/options.spice does not set gmin=1e-18 on one line"
            }
            set options [file join $folder options.spice]
            set channel [open $options w]
            puts -nonewline $channel $text
            close $channel
        }
        set netlist [file join $cases char_inverter.spice]
        set deck [file join $folder leakage.sp]
        hadra::char::deck $deck $inverter_model [hadra::spice::ports $netlist char_inverter test] {} 0.5 \
            [file join $folder header.spice] $netlist $options {} 1
        set leakage [hadra::char::leakage [hadra::spice::values [hadra::spice::run $deck test]] $inverter_model]
    } finally {
        file delete -force $folder
    }
    puts [format "    gmin %s S: input low %.4g W, input high %.4g W" $gmin [lindex $leakage 1] [lindex $leakage 3]]
    return $leakage
}

# Return the leakage at a gmin, simulating each value once for the whole file
proc leakage {gmin} {
    global leakage_results
    if {![info exists leakage_results] || ![dict exists $leakage_results $gmin]} {
        dict set leakage_results $gmin [list [catch {leakage_at $gmin} result] $result]
    }
    lassign [dict get $leakage_results $gmin] code result
    return -code $code $result
}

# Compare one state's leakage at two values of gmin
proc leakage_share {state first second} {
    set one [lindex [leakage $first] [expr {2 * $state + 1}]]
    set two [lindex [leakage $second] [expr {2 * $state + 1}]]
    set off [expr {100.0 * ($two / $one - 1)}]
    puts [format "    input %s: %.4g W at %s S, %.4g W at %s S, %+.2f %%" [expr {$state ? "high" : "low"}] \
        $one $first $two $second $off]
    return $off
}

test char-10.1 {input low leaks within 5 % at gmin 1e-18 and 1e-21 S} -body {
    expr {abs([leakage_share 0 1e-18 1e-21]) <= 5}
} -result 1

test char-10.2 {input high leaks within 5 % at gmin 1e-18 and 1e-21 S} -body {
    expr {abs([leakage_share 1 1e-18 1e-21]) <= 5}
} -result 1

test char-10.3 {gmin 1e-15 S moves the input-low leakage by more than 5 %, so the copy takes effect} -body {
    expr {abs([leakage_share 0 1e-18 1e-15]) > 5}
} -result 1

# side-state scan on an AND-OR
#
# H = A2 & B2 | A1 & B1 gives each input three side states of one sense.
# The scan's delays are read from its ngspice log here, apart from the
# characteriser's reduction, and the slowest of each group and edge must
# be the state that choose keeps.

# Read the scan's delays from its log, as tag to seconds
proc scan_delays {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set delays [dict create]
    foreach {- tag value} [regexp -all -inline -line {^d_(\d+_(?:rise|fall))_scan\s*=\s*(\S+)} $text] {
        if {![string is double -strict $value]} {
            error "$path: scan delay $tag is '$value'"
        }
        dict set delays $tag $value
    }
    return $delays
}

test char-11.1 {the scan keeps the slowest side state of each AND-OR group and edge} -setup {
    set folder [scratch char-scan]
    file mkdir $folder
} -body {
    set model [hadra::function::read_model [file join $cases function_lingh.v]]
    dict set model module drive_andor
    set setup [hadra::char::setup_from $model [file join $cases drive_andor.spice] \
        [hadra::char::corner tt] $folder]

    # give every edge 150 ns and 100 ns of slew at 1 fF, each growing
    # 15 and 20 ns/fF, which sizes a window near 8 us at the middle point
    set arcs [hadra::function::arcs $model]
    set probe [dict create delays {} slews {}]
    foreach arc $arcs {
        foreach edge {rise fall} {
            dict set probe delays [list $arc $edge] {150.0 15.0}
            dict set probe slews [list $arc $edge] {100.0 20.0}
        }
    }
    set grid {slews_ns {30.0 60.0 100.0 300.0 600.0} loads_ff {1.0 2.0 5.0 13.0 30.0}}
    lassign [hadra::char::choose $setup $folder $grid $probe] chosen processes transients
    set measured [scan_delays [file join $folder drive_andor.scan.sp.log]]

    # find the slowest state of each group and edge from the log
    set wrong {}
    dict for {group states} [hadra::char::arc_groups $arcs] {
        foreach edge {rise fall} {
            set best ""
            foreach arc $states {
                set delay [dict get $measured [lsearch -exact $arcs $arc]_$edge]
                if {$best eq "" || $delay > $longest} {
                    set best $arc
                    set longest $delay
                }
            }
            set kept [dict get $chosen [list {*}$group $edge]]
            puts [format "    %s %s: %d states, kept %s, slowest %s at %.4g ns" $group $edge \
                [llength $states] [lindex $kept 2] [lindex $best 2] [expr {$longest * 1e9}]]
            if {$kept ne $best} {
                lappend wrong "$group $edge"
            }
        }
    }
    list [dict size $measured] [dict size $chosen] $processes $transients $wrong
} -cleanup {
    file delete -force $folder
} -result {24 8 1 1 {}}

cleanupTests
