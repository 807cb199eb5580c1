# Logical effort bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root benches effort.tcl]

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

cleanupTests
