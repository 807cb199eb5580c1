# Saved view tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root layout painter.tcl]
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


# Read LEF files in OpenROAD in the order given
#
# Returns the problems found: a non-zero exit, every line that holds a
# warning, a file that OpenROAD did not report reading and a run that did
# not reach its end. An empty list is a clean read.
proc read_lefs {paths} {
    set folder [scratch views-lef]
    file mkdir $folder
    set script [file join $folder read.tcl]
    set channel [open $script w]
    foreach path $paths {
        puts $channel [list read_lef $path]
    }
    puts $channel {puts "views: read done"}
    close $channel
    set result [run openroad -exit -no_init $script]
    file delete -force $folder

    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]"
    }
    set lines [split [dict get $result stdout][dict get $result stderr] \n]
    foreach line $lines {
        if {[regexp -nocase {warning} $line]} {
            lappend problems [string trim $line]
        }
    }
    foreach path $paths {
        if {![llength [lsearch -all -glob $lines "*LEF file: $path*"]]} {
            lappend problems "$path not read"
        }
    }
    if {"views: read done" ni $lines} {
        lappend problems "the read did not finish"
    }
    return $problems
}

# the technology LEF, the site and the cells, as the block reads them
set technology [file join $::env(FLOW_HOME) platforms sky130hd lef sky130_fd_sc_hd.tlef]
set committed [lmap cell $cells {file join lef $cell.lef}]

test views-lef-read "OpenROAD reads the technology LEF, the site and every cell LEF with no warning" -body {
    puts "    views: reading [join $committed {, }]"
    read_lefs [list $technology lef/hadra_site.lef {*}$committed]
} -result {}

test views-lef-wire-extension "a LEF that holds NOWIREEXTENSIONATPIN gives a warning and fails" -body {
    set problems [read_lefs [list $technology lef/hadra_site.lef tests/cases/views_wire_extension.lef]]
    list [llength $problems] [lindex $problems 0]
} -match glob -result {1 {*WARNING*NOWIREEXTENSIONATPIN statement is obsolete*}}

# Return the lines of a text file
proc file_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

test views-lef-dropped "the same LEF reads clean once its NOWIREEXTENSIONATPIN line is dropped, and loses no other line" -setup {
    set folder [scratch views-dropped]
    file mkdir $folder
    set copy [file join $folder views_tap_1.lef]
    file copy tests/cases/views_wire_extension.lef $copy
} -body {
    hadra::drop_wire_extension $copy
    set kept [lsearch -all -inline -not -exact [file_lines tests/cases/views_wire_extension.lef] \
        "  NOWIREEXTENSIONATPIN ON ;"]
    list [expr {[file_lines $copy] eq $kept}] [llength $kept] [read_lefs [list $technology lef/hadra_site.lef $copy]]
} -cleanup {
    file delete -force $folder
} -result {1 52 {}}

test views-lef-missing "a missing cell LEF fails" -body {
    read_lefs [list $technology lef/hadra_site.lef lef/hadra_none_1.lef]
} -result {{exit 1} {lef/hadra_none_1.lef not read} {the read did not finish}}

test views-lef-garbled "a LEF with a garbled RECT fails" -body {
    lindex [read_lefs [list $technology lef/hadra_site.lef tests/cases/pins_garbled.lef]] 0
} -result {exit 1}

# Return the SHAPE of every pin of a LEF file, empty where it has none
proc pin_shapes {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set shapes [dict create]
    set pin ""
    foreach line $lines {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
            set pin $name
            dict set shapes $pin ""
        } elseif {$pin ne "" && [regexp {^\s*SHAPE\s+(\S+)\s*;} $line -> shape]} {
            dict set shapes $pin $shape
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $pin} {
            set pin ""
        }
    }
    return $shapes
}

# Return the pins of a LEF file that carry a SHAPE, with the shape
proc shaped_pins {path} {
    dict filter [pin_shapes $path] value ?*
}

test views-lef-shape "VPWR and VGND carry SHAPE ABUTMENT in every cell LEF, and no other pin has a shape" -body {
    lmap path $committed {
        list [file tail $path] [shaped_pins $path]
    }
} -result [lmap cell $cells {list $cell.lef {VGND ABUTMENT VPWR ABUTMENT}}]

test views-lef-shape-cases "a rail without its shape and a signal pin with one are told apart" -setup {
    set text [join [file_lines lef/hadra_xor2_1.lef] \n]
    set folder [scratch views-shape]
    file mkdir $folder
    set bare [string map {"    SHAPE ABUTMENT ;\n" ""} $text]
    set signal [string map {"PIN A\n    DIRECTION INPUT ;\n" "PIN A\n    DIRECTION INPUT ;\n    SHAPE ABUTMENT ;\n"} $text]
    foreach {name body} [list bare $bare signal $signal] {
        set channel [open [file join $folder $name.lef] w]
        puts -nonewline $channel $body
        close $channel
    }
} -body {
    list [expr {$bare ne $text && $signal ne $text}] \
        [shaped_pins [file join $folder bare.lef]] [shaped_pins [file join $folder signal.lef]]
} -cleanup {
    file delete -force $folder
} -result {1 {} {A ABUTMENT VGND ABUTMENT VPWR ABUTMENT}}

test views-lef-shape-missing "a missing LEF fails the shape read" -body {
    pin_shapes lef/hadra_none_1.lef
} -returnCodes error -result {lef/hadra_none_1.lef not found}

# Compile Verilog files in Icarus under -Wall in the order given
#
# Returns the problems found: a non-zero exit and every line that Icarus
# prints on either stream. An empty list is a quiet compile.
proc compile_quiet {paths} {
    set folder [scratch views-verilog]
    file mkdir $folder
    set result [run iverilog -Wall -o [file join $folder out.vvp] {*}$paths]
    file delete -force $folder
    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]"
    }
    foreach line [split [dict get $result stdout][dict get $result stderr] \n] {
        if {[string trim $line] ne ""} {
            lappend problems [string trim $line]
        }
    }
    return $problems
}

set models [lmap cell $cells {file join cells $cell $cell.v}]

test views-verilog-sampler "Icarus compiles the sampler with every cell model under -Wall with no output, in either order and with its testbench" -body {
    puts "    views: compiling rtl/sampler.v with [join $models {, }]"
    list [compile_quiet [list rtl/sampler.v {*}$models]] [compile_quiet [list {*}$models rtl/sampler.v]] \
        [compile_quiet [list tests/cases/block/sampler_tb.v rtl/sampler.v {*}$models]]
} -result {{} {} {}}

test views-verilog-mixed "a module without a timescale beside one with it makes Icarus warn, in either order" -body {
    set plain tests/cases/views_no_timescale.v
    set timed tests/cases/views_timescale.v
    lmap order [list [list $plain $timed] [list $timed $plain]] {
        set problems [compile_quiet $order]
        list [expr {[llength $problems] > 0}] [llength [lsearch -all -glob $problems "*timescale*"]]
    }
} -match glob -result {{1 [1-9]} {1 [1-9]}}

test views-verilog-alone "each of those modules alone compiles quietly" -body {
    list [compile_quiet tests/cases/views_no_timescale.v] [compile_quiet tests/cases/views_timescale.v]
} -result {{} {}}

test views-verilog-missing "a missing Verilog file fails" -body {
    set problems [compile_quiet [list rtl/none.v {*}$models]]
    list [lindex $problems 0] [lindex $problems 1]
} -match glob -result {{exit *} {rtl/none.v: No such file or directory}}

cleanupTests
