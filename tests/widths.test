# CDL width check tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root sizing widths.tcl]
set cases [file join $root tests cases]
cd $root

# committed cells
set cells [lsort [lmap folder [glob -nocomplain -types d -directory [file join $root cells] *] {
    file tail $folder
}]]

test widths-cell-0 {the cells folder holds cells} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    test widths-cell-$cell "$cell CDL agrees with its sizes.tcl" -body {
        set result [run [info nameofexecutable] sizing/widths.tcl $cell]
        list [dict get $result code] [string trim [dict get $result stdout]]
    } -match regexp -result "^0 {widths: $cell ok \\(\\d+ groups\\)}\$"
}

# width vectors and schematics
test widths-case-1 {an agreeing pair has no mismatch} -body {
    hadra::widths::compare \
        [hadra::widths::read_cdl [file join $cases inv.cdl]] \
        [hadra::widths::read_sizes [file join $cases inv_sizes.tcl]]
} -result {}

test widths-case-2 {a width 0.05 um off is reported} -body {
    hadra::widths::compare \
        [hadra::widths::read_cdl [file join $cases inv_off.cdl]] \
        [hadra::widths::read_sizes [file join $cases inv_sizes.tcl]]
} -result {{group inv_n: CDL w=0.47, sizes.tcl w 0.42}}

test widths-case-3 {a missing sizes file fails} -body {
    hadra::widths::read_sizes [file join $cases missing_sizes.tcl]
} -returnCodes error -match glob -result {sizes file *missing_sizes.tcl not found}

test widths-case-4 {a sizes file with a Tcl syntax error fails} -body {
    hadra::widths::read_sizes [file join $cases garbled_sizes.tcl]
} -returnCodes error -match glob -result {*garbled_sizes.tcl: Tcl error: *}

test widths-case-5 {a sizes file without the sizes variable fails} -body {
    hadra::widths::read_sizes [file join $cases novar_sizes.tcl]
} -returnCodes error -match glob -result {*novar_sizes.tcl sets no sizes variable}

test widths-case-6 {a garbled w= fails} -body {
    hadra::widths::read_cdl [file join $cases inv_garbled_w.cdl]
} -returnCodes error -match glob -result {*inv_garbled_w.cdl:5: device Xinv_n: w='0.4.2' is not a positive number}

# folders without sizes.tcl
test widths-folder-1 {a CDL with devices and no sizes.tcl fails} -body {
    hadra::widths::check_cell $cases hadra_orphan_1
} -result {fail {{hadra_orphan_1.cdl has devices (inv_n) but cells/hadra_orphan_1 has no sizes.tcl}}}

test widths-folder-2 {a CDL without devices and no sizes.tcl is skipped} -body {
    hadra::widths::check_cell $cases hadra_bare_1
} -result {skip}

cleanupTests
