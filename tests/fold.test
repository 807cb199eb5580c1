# Finger fold tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout painter.tcl]

# fold
test fold-1.1 {0.70 um in 0.65 um fingers is refused} -body {
    hadra::fold g 0.70 0.65
} -returnCodes error -match glob -result {*finger 0.35 um*}

test fold-1.2 {0.84 um folds into two 0.42 um fingers} -body {
    lmap w [hadra::fold g 0.84 0.65] {format %.3f $w}
} -result {0.420 0.420}

test fold-1.3 {0.42 um stays one finger} -body {
    lmap w [hadra::fold g 0.42 0.65] {format %.3f $w}
} -result {0.420}

test fold-1.4 {0.41 um is refused} -body {
    hadra::fold g 0.41 0.65
} -returnCodes error -match glob -result {*finger 0.41 um*}

# plan
set groups {a_n {row n} a_p {row p}}

test plan-1.1 {a vector that covers the groups is planned} -body {
    set fingers [hadra::plan $groups {a_n {w 0.84} a_p {w 1.00}}]
    dict map {group widths} $fingers {lmap w $widths {format %.3f $w}}
} -result {a_n {0.420 0.420} a_p 1.000}

test plan-1.2 {a missing group is refused} -body {
    hadra::plan $groups {a_n {w 0.42}}
} -returnCodes error -match glob -result {*group a_p is missing*}

test plan-1.3 {an unknown extra group is refused} -body {
    hadra::plan $groups {a_n {w 0.42} a_p {w 1.00} b_n {w 0.42}}
} -returnCodes error -match glob -result {*names b_n, which the cell does not have*}

test plan-1.4 {a non-numeric width is refused} -body {
    hadra::plan $groups {a_n {w wide} a_p {w 1.00}}
} -returnCodes error -match glob -result {*width 'wide' is not a positive number*}

cleanupTests
