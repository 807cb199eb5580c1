# Saved view tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
cd $root

# refuse to run without the Python that has the klayout module
if {![info exists ::env(PYTHON_EXE)]} {
    error "PYTHON_EXE is not set; it names the Python that has the klayout module"
}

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

# cells from their folders
set cells [cell_names $root]

test views-cells {the cells folder holds cells} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    test views-mag-$cell "the saved .mag of $cell writes the painted GDS" -setup {
        set out [scratch views-$cell]
    } -body {
        set gds [mag_to_gds $cell $out]
        set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/$cell.gds $gds $cell]
        list [dict get $result code] [string trim [dict get $result stdout]]
    } -cleanup {
        file delete -force $out
    } -match glob -result [list 0 "gds_same: $cell equal on * layers and * labels"]
}

# Write a copy of a GDS through a short KLayout script
proc strip {script source target} {
    set folder [file dirname $target]
    file mkdir $folder
    set channel [open [file join $folder strip.py] w]
    puts $channel "import sys, klayout.db as db"
    puts $channel "layout = db.Layout(); layout.read(sys.argv\[1\])"
    puts $channel $script
    puts $channel "layout.write(sys.argv\[2\])"
    close $channel
    set result [run $::env(PYTHON_EXE) [file join $folder strip.py] $source $target]
    if {[dict get $result code] != 0} {
        error "strip failed: [dict get $result stderr]"
    }
}

test views-differ "a GDS with the implant frame left out is told apart" -setup {
    set out [scratch views-differ]
} -body {
    set stripped [file join $out stripped.gds]
    strip "layout.clear_layer(layout.find_layer(93, 44))" build/gds/hadra_xor2_1.gds $stripped
    set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/hadra_xor2_1.gds $stripped hadra_xor2_1]
    list [dict get $result code] [string trim [dict get $result stdout]]
} -cleanup {
    file delete -force $out
} -result {1 {gds_same: hadra_xor2_1 differs on 93/44}}

test views-labels "a GDS with every label stripped is told apart" -setup {
    set out [scratch views-labels]
} -body {
    set stripped [file join $out stripped.gds]
    strip [join {
        "for index in layout.layer_indexes():"
        "    for cell in layout.each_cell():"
        "        shapes = cell.shapes(index)"
        "        for shape in \[s for s in shapes.each() if s.is_text()\]:"
        "            shapes.erase(shape)"
    } \n] build/gds/hadra_xor2_1.gds $stripped
    set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/hadra_xor2_1.gds $stripped hadra_xor2_1]
    list [dict get $result code] [string trim [dict get $result stdout]]
} -cleanup {
    file delete -force $out
} -match glob -result {1 {gds_same: hadra_xor2_1 differs on label A on 67/5 at (* only in the first*label X on * only in the first}}

test views-moved-label "a label moved by one grid step is told apart" -setup {
    set out [scratch views-moved]
} -body {
    set moved [file join $out moved.gds]
    strip [join {
        "for index in layout.layer_indexes():"
        "    for cell in layout.each_cell():"
        "        for shape in cell.shapes(index).each():"
        "            if shape.is_text() and shape.text_string == 'B':"
        "                shape.text = shape.text.moved(1, 0)"
    } \n] build/gds/hadra_xor2_1.gds $moved
    set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/hadra_xor2_1.gds $moved hadra_xor2_1]
    list [dict get $result code] [string trim [dict get $result stdout]]
} -cleanup {
    file delete -force $out
} -match glob -result {1 {gds_same: hadra_xor2_1 differs on label B on * only in the first, label B on * only in the second}}

test views-missing "a missing GDS fails" -body {
    set result [run $::env(PYTHON_EXE) tests/gds_same.py build/gds/hadra_none_1.gds build/gds/hadra_xor2_1.gds hadra_none_1]
    list [dict get $result code] [string trim [dict get $result stderr]]
} -result {1 {gds_same: build/gds/hadra_none_1.gds not found}}

cleanupTests
