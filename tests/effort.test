# Logical effort bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root benches effort.tcl]
source [file join $root sizing apply.tcl]

# fit
test effort-1.1 {a fit of points on a line gives its slope and intercept} -body {
    lmap value [effort::fit {{1.0 12.0} {2.0 17.0} {4.0 27.0} {8.0 47.0}}] {format %.6f $value}
} -result {5.000000 7.000000}

test effort-1.2 {a fit of scattered points gives the least-squares line, by hand} -body {
    # x 0 1 2 3, y 1 3 2 5: sum xy = 22, slope (4 x 22 - 6 x 11) /
    # (4 x 14 - 36) = 1.1, intercept (11 - 1.1 x 6) / 4 = 1.1
    lmap value [effort::fit {{0 1} {1 3} {2 2} {3 5}}] {format %.6f $value}
} -result {1.100000 1.100000}

test effort-1.3 {one point, or points at one x, fail} -body {
    list [catch {effort::fit {{2.0 5.0}}} one] $one [catch {effort::fit {{2.0 5.0} {2.0 6.0}}} same] $same
} -result {1 {effort: a fit needs two distinct x values, not 1 points} 1 {effort: a fit needs two distinct x values, not 2 points}}

test effort-1.4 {a garbled or missing value fails} -body {
    list [catch {effort::fit {{1.0 5.0} {2.0 nan}}} garbled] $garbled \
        [catch {effort::fit {{1.0 5.0} {2.0}}} missing] $missing
} -result {1 {effort: 'nan' is not a number} 1 {effort: point '2.0' is not an x and a y}}

# efforts
proc line_of {pin sides slope intercept} {
    dict create pin $pin output R sides $sides slope_ns $slope intercept_ns $intercept
}

test effort-2.1 {each pin takes its slowest side state, slowest first} -body {
    lmap effort [effort::efforts [list [line_of A {B 1} 20.0 40.0] [line_of A {B 0} 10.0 30.0]] 10.0] {
        list [dict get $effort sides] [dict get $effort g] [dict get $effort p]
    }
} -result {{{B 1} 2.0 4.0}}

test effort-2.2 {each pin takes its slowest side state, slowest last} -body {
    lmap effort [effort::efforts [list [line_of A {B 0} 10.0 30.0] [line_of A {B 1} 20.0 40.0]] 10.0] {
        list [dict get $effort sides] [dict get $effort g] [dict get $effort p]
    }
} -result {{{B 1} 2.0 4.0}}

test effort-2.3 {pins are kept apart} -body {
    llength [effort::efforts [list [line_of A {} 10.0 30.0] [line_of B {} 20.0 40.0]] 10.0]
} -result 2

test effort-2.4 {a reference slope at zero fails} -body {
    effort::efforts [list [line_of A {} 10.0 30.0]] 0.0
} -returnCodes error -result {effort: the reference slope '0.0' is not above zero}

# lines
test effort-3.1 {a side state with a rise and no fall fails} -body {
    effort::lines {input_ff {A 2.0} instances {0_rise {arc {A Y {} negative} edge rise delays {1 2 3 4}}}}
} -returnCodes error -result {effort: A to Y with {} has no fall}

test effort-3.2 {rise and fall are averaged and fitted against the load over the pin's capacitance} -body {
    # loads 2, 4, 8 and 12 fF on a 2 fF pin give h = 1, 2, 4 and 6; the
    # mean delays 11, 17, 29 and 41 ns lie on 6 h + 5
    set line [lindex [effort::lines {input_ff {A 2.0} instances {
        0_rise {arc {A Y {} negative} edge rise delays {12 18 30 42}}
        0_fall {arc {A Y {} negative} edge fall delays {10 16 28 40}}}}] 0]
    lmap key {slope_ns intercept_ns rise_slope_ns fall_slope_ns} {format %.3f [dict get $line $key]}
} -result {6.000 5.000 6.000 6.000}

# hand comparison on the committed hadra_r3_1
#
# A two-stage cell's delay grows with its load through the output
# inverter alone, so g = Cpin / Cref x D, where D is the reference
# inverter's slope per unit of drive of the output inverter:
# D = (s_rise x 0.84 / wp + s_fall x 0.42 / wn) / (s_rise + s_fall). With
# the committed inverter (wn 0.44, wp 0.42 um) and the reference slopes
# 8.019 and 6.807 ns, D = (16.04 + 6.50) / 14.83 = 1.520. From the gate
# widths (RTOP 0.42 + 0.95 um against 1.26 um) g = 1.087 x 1.520 = 1.65;
# from the pins' capacitance in the Liberty (RTOP 1.607 fF against the
# reference's 1.105 fF) g = 1.454 x 1.520 = 2.21.
set hand_pins {RTOP {0.42 0.95} RMID {0.42 0.91} QFLEX {0.48 0.47} RBOT {0.50 0.58}}

proc r3_efforts {} {
    global root
    set folder [scratch effort-hand]
    try {
        lassign [effort::reference [file join $folder reference]] model_path netlist_path
        set corner [hadra::char::corner tt]
        set setup [hadra::char::setup_from [hadra::function::read_model $model_path] $netlist_path $corner \
            [file join $folder reference]]
        set measured [effort::measure $setup [file join $folder reference]]
        set reference [lindex [effort::lines $measured] 0]
        set reference_ff [dict get $measured input_ff A]
        file mkdir [file join $folder cell]
        set library [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]]
        set setup [hadra::char::setup hadra_r3_1 $corner [file join $folder cell]]
        set measured [effort::measure $setup [file join $folder cell] $library]
        set efforts [effort::efforts [effort::lines $measured] [dict get $reference slope_ns]]
        return [list $reference $reference_ff [dict get $measured input_ff] $efforts]
    } finally {
        file delete -force $folder
    }
}

# Return each pin's g from the widths and from the Liberty's capacitance
proc hand_efforts {reference reference_ff input_ff} {
    global root hand_pins
    set sizes [hadra::apply::read_sizes [file join $root cells hadra_r3_1 sizes.tcl]]
    set wn [dict get $sizes inv_n w]
    set wp [dict get $sizes inv_p w]
    set rise [dict get $reference rise_slope_ns]
    set fall [dict get $reference fall_slope_ns]
    set drive [expr {($rise * 0.84 / $wp + $fall * 0.42 / $wn) / ($rise + $fall)}]
    set hand [dict create]
    dict for {pin widths} $hand_pins {
        lassign $widths n p
        if {[dict get $sizes aoi_[string tolower $pin]_n w] != $n || [dict get $sizes aoi_[string tolower $pin]_p w] != $p} {
            error "the widths of $pin are no longer [list $n $p] um"
        }
        dict set hand $pin [list [expr {($n + $p) / 1.26 * $drive}] \
            [expr {[dict get $input_ff $pin] / $reference_ff * $drive}]]
    }
    return $hand
}

set effort_run [r3_efforts]
lassign $effort_run effort_reference effort_reference_ff effort_input_ff effort_r3
set effort_hand [hand_efforts $effort_reference $effort_reference_ff $effort_input_ff]
set effort_measured [dict create]
foreach effort $effort_r3 {
    dict set effort_measured [dict get $effort pin] [dict get $effort g]
    puts [format "    %s: g %.3f, by hand from widths %.3f, from capacitance %.3f" [dict get $effort pin] \
        [dict get $effort g] {*}[dict get $effort_hand [dict get $effort pin]]]
}

test effort-4.1 {each pin's g lies within 8 % of the hand figure from its capacitance} -body {
    lmap pin [dict keys $hand_pins] {
        expr {abs([dict get $effort_measured $pin] / [lindex [dict get $effort_hand $pin] 1] - 1) <= 0.08}
    }
} -result {1 1 1 1}

test effort-4.2 {each pin's g lies between one and 1.75 times the hand figure from its gate widths} -body {
    # the pins carry 1.16 to 1.43 fF a um of gate width in the Liberty
    # against the reference inverter's 0.88 fF a um in the probe
    lmap pin [dict keys $hand_pins] {
        set ratio [expr {[dict get $effort_measured $pin] / [lindex [dict get $effort_hand $pin] 0]}]
        expr {$ratio >= 1.0 && $ratio <= 1.75}
    }
} -result {1 1 1 1}

test effort-4.3 {a g twice or half the measured one lies outside 8 % of the hand figure} -body {
    lmap scale {2.0 0.5} {
        expr {abs($scale * [dict get $effort_measured RTOP] / [lindex [dict get $effort_hand RTOP] 1] - 1) <= 0.08}
    }
} -result {0 0}

test effort-4.4 {an upper input taken for a lower one lies outside 8 %, in either order} -body {
    list [expr {abs([dict get $effort_measured QFLEX] / [lindex [dict get $effort_hand RTOP] 1] - 1) <= 0.08}] \
        [expr {abs([dict get $effort_measured RTOP] / [lindex [dict get $effort_hand QFLEX] 1] - 1) <= 0.08}]
} -result {0 0}

test effort-4.5 {RMID taken for RTOP lies outside 8 %} -body {
    expr {abs([dict get $effort_measured RMID] / [lindex [dict get $effort_hand RTOP] 1] - 1) <= 0.08}
} -result 0

# hand comparison of hadra_rq3_1's propagate output
#
# Q comes from an OAI211 into the output inverter inv_q, so g = Cpin / Cref
# x D as for R above, with D from inv_q's widths (0.46 and 0.80 um in the
# committed vector): D = (8.019 x 0.84 / 0.80 + 6.807 x 0.42 / 0.46) /
# 14.826 = 0.987. The measured g are the Q rows of runs/effort_valency3.md,
# which `tclsh benches/effort.tcl --out runs/effort_valency3.md` wrote on
# the commit that added hadra_rq3_1; the reference inverter is measured
# above.

# Return the g of each Q pin of hadra_rq3_1 from the committed report
proc reported_q_efforts {} {
    global root
    set channel [open [file join $root runs effort_valency3.md] r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach {- pin g} [regexp -all -inline -line {^\| hadra_rq3_1 \| Q \| (\w+) \| [^|]* \| ([0-9.]+) \|} $text] {
        dict set found $pin $g
    }
    if {[dict size $found] != 4} {
        error "runs/effort_valency3.md gives [dict size $found] Q pins of hadra_rq3_1, not 4"
    }
    return $found
}

# Return each Q pin's g from the Liberty's capacitance
proc hand_q_efforts {reference reference_ff} {
    global root
    set sizes [hadra::apply::read_sizes [file join $root cells hadra_rq3_1 sizes.tcl]]
    set wn [dict get $sizes inv_q_n w]
    set wp [dict get $sizes inv_q_p w]
    set rise [dict get $reference rise_slope_ns]
    set fall [dict get $reference fall_slope_ns]
    set drive [expr {($rise * 0.84 / $wp + $fall * 0.42 / $wn) / ($rise + $fall)}]
    set library [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]]
    set model [hadra::function::cell_model $root hadra_rq3_1 test]
    set input_ff [lindex [effort::from_liberty $library hadra_rq3_1 $model] 0]
    set hand [dict create]
    foreach pin {QTOP QMID RFLEX QBOT} {
        dict set hand $pin [expr {[dict get $input_ff $pin] / $reference_ff * $drive}]
    }
    return $hand
}

set q_measured [reported_q_efforts]
set q_hand [hand_q_efforts $effort_reference $effort_reference_ff]
dict for {pin g} $q_measured {
    puts [format "    hadra_rq3_1 %s to Q: g %.2f, by hand from capacitance %.3f" $pin $g [dict get $q_hand $pin]]
}

test effort-5.1 {each Q pin's g lies within 8 % of the hand figure from its capacitance} -body {
    lmap pin {QTOP QMID RFLEX QBOT} {
        expr {abs([dict get $q_measured $pin] / [dict get $q_hand $pin] - 1) <= 0.08}
    }
} -result {1 1 1 1}

test effort-5.2 {a Q pin's g twice or half the reported one lies outside 8 % of the hand figure} -body {
    lmap scale {2.0 0.5} {
        expr {abs($scale * [dict get $q_measured QTOP] / [dict get $q_hand QTOP] - 1) <= 0.08}
    }
} -result {0 0}

test effort-5.3 {QMID taken for RFLEX lies outside 8 %, in either order} -body {
    list [expr {abs([dict get $q_measured QMID] / [dict get $q_hand RFLEX] - 1) <= 0.08}] \
        [expr {abs([dict get $q_measured RFLEX] / [dict get $q_hand QMID] - 1) <= 0.08}]
} -result {0 0}

test effort-5.4 {a report without the four Q rows fails} -setup {
    set saved $root
    set root [scratch effort-report]
    file mkdir [file join $root runs]
    set channel [open [file join $root runs effort_valency3.md] w]
    puts $channel "| hadra_rq3_1 | Q | QTOP | QBOT=0 QMID=1 RFLEX=1 | 1.37 | 22.12 |"
    close $channel
} -body {
    reported_q_efforts
} -cleanup {
    file delete -force $root
    set root $saved
} -returnCodes error -result {runs/effort_valency3.md gives 1 Q pins of hadra_rq3_1, not 4}

cleanupTests
