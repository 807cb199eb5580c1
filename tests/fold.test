# Finger fold tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout painter.tcl]

set nfet_max $::hadra::rules::nfet_max
set pfet_max $::hadra::rules::pfet_max

# Plan one n-row and one p-row group and return their fingers in um
proc fingers {n p} {
    set fingers [hadra::plan {g_n {row n} g_p {row p}} [list g_n [list w $n] g_p [list w $p]]]
    dict map {group widths} $fingers {lmap w $widths {format %.3f $w}}
}

# Sum a list of finger widths on the 0.005 um grid
proc total {widths} {
    set steps 0
    foreach w $widths {
        incr steps [expr {round($w / 0.005)}]
    }
    format %.3f [expr {$steps * 0.005}]
}

# Return the widest finger of a list
proc widest {widths} {
    lindex [lsort -real $widths] end
}

# limits the painter uses
test fold-0.1 {the painter folds at 0.515 um nfet and 1.00 um pfet fingers} -body {
    list $nfet_max $pfet_max
} -result {0.515 1.00}

# fold
test fold-1.1 {0.70 um in 0.515 um fingers is refused} -body {
    hadra::fold g 0.70 $nfet_max
} -returnCodes error -match glob -result {*finger 0.35 um*}

test fold-1.2 {0.84 um folds into two 0.42 um fingers} -body {
    lmap w [hadra::fold g 0.84 $nfet_max] {format %.3f $w}
} -result {0.420 0.420}

test fold-1.3 {0.42 um stays one finger} -body {
    lmap w [hadra::fold g 0.42 $nfet_max] {format %.3f $w}
} -result {0.420}

test fold-1.4 {0.41 um is refused} -body {
    hadra::fold g 0.41 $nfet_max
} -returnCodes error -match glob -result {*finger 0.41 um*}

test fold-1.5 {a width off the 0.005 um grid is refused} -body {
    hadra::fold g 2.052 $nfet_max
} -returnCodes error -match glob -result {*width 2.052 um is off the 0.005 um grid*}

test fold-1.6 {a remainder of three grid steps is spread one step a finger} -body {
    lmap w [hadra::fold g 2.055 $nfet_max] {format %.3f $w}
} -result {0.515 0.515 0.515 0.510}

# plan at the painter's limits
test plan-2.1 {nfet 0.515 um and pfet 1.00 um stay one finger each} -body {
    fingers 0.515 1.00
} -result {g_n 0.515 g_p 1.000}

test plan-2.2 {nfet 0.52 um is refused, its two fingers being under the bin} -body {
    fingers 0.52 1.00
} -returnCodes error -match glob -result {*group g_n: finger 0.26 um (0.52 um in 2)*}

test plan-2.3 {nfet 2.05 um folds into four fingers none above 0.515 um} -body {
    set widths [dict get [fingers 2.05 1.00] g_n]
    list [llength $widths] [expr {[widest $widths] <= $nfet_max}] [total $widths] $widths
} -result {4 1 2.050 {0.515 0.515 0.510 0.510}}

test plan-2.4 {pfet 1.01 um folds into two fingers} -body {
    dict get [fingers 0.42 1.01] g_p
} -result {0.505 0.505}

test plan-2.5 {pfet 3.99 um folds into four fingers none above 1.00 um} -body {
    set widths [dict get [fingers 0.42 3.99] g_p]
    list [llength $widths] [expr {[widest $widths] <= $pfet_max}] [total $widths] $widths
} -result {4 1 3.990 {1.000 1.000 0.995 0.995}}

test plan-2.6 {a width off the grid is refused in plan} -body {
    fingers 0.42 1.003
} -returnCodes error -match glob -result {*group g_p: width 1.003 um is off the 0.005 um grid*}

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
