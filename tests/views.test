# Saved view tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
cd $root

# Write a GDS from a saved .mag, as a user of the view would
proc mag_to_gds {cell out} {
    set mag [file join $::root build mag $cell.mag]
    if {![file isfile $mag]} {
        error "$mag not found; run make cells first"
    }
    file mkdir $out
    set script [file join $out write.tcl]
    set channel [open $script w]
    puts $channel "cd [file join $::root build mag]"
    puts $channel "load $cell"
    puts $channel "gds write [file join $out $cell.gds]"
    puts $channel "quit -noprompt"
    close $channel
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    run magic -dnull -noconsole -rcfile $rc $script
    return [file join $out $cell.gds]
}

foreach cell {hadra_xor2_1 hadra_xor2_2 hadra_tap_1} {
    test views-mag-$cell "the saved .mag of $cell writes the painted GDS" -setup {
        set out [scratch views-$cell]
    } -body {
        set gds [mag_to_gds $cell $out]
        if {![info exists ::env(PYTHON_EXE)]} {
            error "PYTHON_EXE is not set; it names the Python that has klayout"
        }
        set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/$cell.gds $gds $cell]
        list [dict get $result code] [string trim [dict get $result stdout]]
    } -cleanup {
        file delete -force $out
    } -match glob -result [list 0 "gds_same: $cell equal on * layers"]
}

test views-differ "a GDS with the implant frame left out is told apart" -setup {
    set out [scratch views-differ]
    file mkdir $out
    set channel [open [file join $out strip.py] w]
    puts $channel {import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
layout.clear_layer(layout.find_layer(93, 44))
layout.write(sys.argv[2])}
    close $channel
} -body {
    set stripped [file join $out stripped.gds]
    run $::env(PYTHON_EXE) [file join $out strip.py] build/gds/hadra_xor2_1.gds $stripped
    set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/hadra_xor2_1.gds $stripped hadra_xor2_1]
    list [dict get $result code] [string trim [dict get $result stdout]]
} -cleanup {
    file delete -force $out
} -result {1 {gds_same: hadra_xor2_1 differs on 93/44}}

test views-missing "a missing GDS fails" -body {
    set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/hadra_none_1.gds build/gds/hadra_xor2_1.gds hadra_none_1]
    expr {[dict get $result code] != 0}
} -result 1

cleanupTests
