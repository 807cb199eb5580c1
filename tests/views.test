# Saved view tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root layout painter.tcl]
source [file join $root char liberty.tcl]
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

# Simulate the specify testbench, compiled with the given flags, and
# return its line for the rise of X
proc specify_rise {flags} {
    set folder [scratch views-specify]
    file mkdir $folder
    set compiled [run iverilog -Wall {*}$flags -o [file join $folder tb.vvp] \
        tests/cases/views_specify_tb.v cells/hadra_xor2_2/hadra_xor2_2.v]
    set simulated [run vvp -n [file join $folder tb.vvp]]
    file delete -force $folder
    if {[dict get $compiled code] != 0 || [string trim [dict get $compiled stdout][dict get $compiled stderr]] ne ""} {
        error "iverilog: [dict get $compiled code] [dict get $compiled stdout][dict get $compiled stderr]"
    }
    lsearch -inline -glob [split [dict get $simulated stdout] \n] "views_specify_tb: X = 1 at *"
}

# read the model's A to X rise
set text [read [set channel [open cells/hadra_xor2_2/hadra_xor2_2.v r]]][close $channel]
if {![regexp {\(A => X\) = \(([0-9.]+), [0-9.]+\);} $text -> model_rise]} {
    error "cells/hadra_xor2_2/hadra_xor2_2.v has no A to X specify delay"
}

test views-verilog-specify "Icarus keeps the specify delay of a model only under -gspecify" -body {
    puts "    views: simulating hadra_xor2_2 with and without -gspecify, A to X rise $model_rise ns in the model"
    list [specify_rise {}] [specify_rise -gspecify]
} -result [list {views_specify_tb: X = 1 at 1000.000 ns} \
    [format {views_specify_tb: X = 1 at %.3f ns} [expr {1000 + $model_rise}]]]

test views-verilog-missing "a missing Verilog file fails" -body {
    set problems [compile_quiet [list rtl/none.v {*}$models]]
    list [lindex $problems 0] [lindex $problems 1]
} -match glob -result {{exit *} {rtl/none.v: No such file or directory}}

# Link a netlist in OpenSTA with both Liberty files and return its
# warnings and errors
proc link_sta {netlist} {
    set folder [scratch views-sta]
    file mkdir $folder
    set script [file join $folder link.tcl]
    set channel [open $script w]
    foreach lib [lsort [glob lib/hadra__*.lib]] {
        puts $channel [list read_liberty $lib]
    }
    puts $channel [list read_verilog $netlist]
    puts $channel {link_design sampler}
    puts $channel {puts "views: link done"}
    close $channel
    set result [run sta -no_init -exit $script]
    file delete -force $folder

    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]"
    }
    set lines [split [dict get $result stdout][dict get $result stderr] \n]
    foreach line $lines {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {"views: link done" ni $lines} {
        lappend problems "the link did not finish"
    }
    return $problems
}

test views-sta-sampler "OpenSTA links the sampler with both Liberty files and no warning" -body {
    puts "    views: linking rtl/sampler.v with [join [lsort [glob lib/hadra__*.lib]] {, }]"
    link_sta rtl/sampler.v
} -result {}

test views-sta-tap "a netlist that names hadra_tap_1, which has no Liberty cell, warns and fails" -body {
    link_sta tests/cases/views_sampler_tap.v
} -match glob -result {{*Warning*module hadra_tap_1 not found*}}

test views-sta-missing "a missing netlist fails" -body {
    lindex [link_sta rtl/none.v] 0
} -match glob -result {exit [1-9]*}

# Return a Liberty unit as a multiple of ns or pF
proc liberty_unit {text units} {
    if {![regexp {^\s*"?\s*(1|10|100)\s*,?\s*([a-zA-Z]+)\s*"?\s*$} $text -> number name]
            || ![dict exists $units [string tolower $name]]} {
        error "cannot read the Liberty unit '$text'"
    }
    expr {$number * [dict get $units [string tolower $name]]}
}

# Return the range of input slew and load that a Liberty file covers
#
# Returns a dict of cell to pin to {low high} in ns for an input pin and in
# pF for an output pin. An input pin's range is the part of index_1 that
# every table related to it covers, and an output's the part of index_2
# that every table of it covers.
proc liberty_ranges {path} {
    set library [hadra::liberty::read $path]
    set ns [liberty_unit [hadra::liberty::attribute $library time_unit] {ps 0.001 ns 1.0 us 1000.0}]
    set pf [liberty_unit [hadra::liberty::complex $library capacitive_load_unit] {ff 0.001 pf 1.0}]
    set ranges [dict create]
    foreach cell [hadra::liberty::children $library cell] {
        set cell_name [lindex [dict get $cell names] 0]
        foreach pin [hadra::liberty::children $cell pin] {
            foreach timing [hadra::liberty::children $pin timing] {
                set related [hadra::liberty::attribute $timing related_pin]
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    foreach group [hadra::liberty::children $timing $kind] {
                        set name [lindex [dict get $group names] 0]
                        set template [hadra::liberty::child $library lu_table_template $name]
                        set variables [list [hadra::liberty::attribute $template variable_1] \
                            [hadra::liberty::attribute $template variable_2]]
                        if {$variables ne {input_net_transition total_output_net_capacitance}} {
                            error "$path: template $name indexes '$variables', not input slew and load"
                        }
                        set table [hadra::liberty::table $library $group]
                        foreach {key axis scale} [list $related index_1 $ns \
                                [lindex [dict get $pin names] 0] index_2 $pf] {
                            set index [dict get $table $axis]
                            set low [expr {[lindex $index 0] * $scale}]
                            set high [expr {[lindex $index end] * $scale}]
                            if {[dict exists $ranges $cell_name $key]} {
                                lassign [dict get $ranges $cell_name $key] known_low known_high
                                set low [expr {max($low, $known_low)}]
                                set high [expr {min($high, $known_high)}]
                            }
                            dict set ranges $cell_name $key [list $low $high]
                        }
                    }
                }
            }
        }
    }
    if {![dict size $ranges]} {
        error "$path holds no delay or slew table"
    }
    return $ranges
}

# Return the corners of the committed Liberty files, tt and ss
proc liberty_corners {} {
    set corners {}
    foreach path [lsort -decreasing [glob lib/hadra__*.lib]] {
        if {![regexp {^hadra__([a-z]+)_} [file tail $path] -> corner]} {
            error "cannot name the corner of $path"
        }
        lappend corners $corner $path
    }
    return $corners
}

# Write the OpenSTA script of a timing run
#
# The script prints each section under a line that starts with "sta:".
# Its pins section gives the least and greatest slew of every cell input
# pin in ns, and load of every cell output in pF, over both edges and over
# min and max.
proc timing_script {path corners netlist sdc spef} {
    set lines [list "define_corners [dict keys $corners]"]
    dict for {corner liberty} $corners {
        lappend lines [list read_liberty -corner $corner $liberty]
    }
    lappend lines [list read_verilog $netlist] {link_design sampler} \
        {set_cmd_units -time ns -capacitance pF} {puts "sta: start"}
    if {$sdc ne ""} {
        lappend lines [list read_sdc $sdc]
    }
    if {$spef ne ""} {
        lappend lines [list read_spef $spef] {puts "sta: annotation"} {report_parasitic_annotation}
    }
    foreach corner [dict keys $corners] {
        lappend lines [list puts "sta: worst path $corner"] \
            [list report_checks -corner $corner -unconstrained -digits 3]
    }
    lappend lines {puts "sta: pins"} [string map [list CORNERS [list [dict keys $corners]]] {
        foreach corner CORNERS {
            set scene [sta::find_scene $corner]
            foreach inst [get_cells -hierarchical *] {
                if {[get_property $inst is_hierarchical]} {
                    continue
                }
                set cell [get_property $inst ref_name]
                foreach pin [get_pins -of_objects $inst] {
                    set values {}
                    switch -- [get_property $pin direction] {
                        input {
                            set kind slew
                            foreach vertex [$pin vertices] {
                                foreach edge {rise fall} {
                                    foreach bound {min max} {
                                        lappend values [$vertex slew_scenes_string $edge [list $scene] $bound 0 6]
                                    }
                                }
                            }
                        }
                        output {
                            set kind load
                            foreach bound {min max} {
                                lappend values [format %.9g [expr {[[$pin net] capacitance $scene $bound] * 1e12}]]
                            }
                        }
                        default {
                            continue
                        }
                    }
                    set values [lsort -real $values]
                    puts "sta: $kind $corner [get_full_name $pin] $cell [lindex $values 0] [lindex $values end]"
                }
            }
        }
    }] {puts "sta: done"}
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the worst path from the text of report_checks
#
# Returns a dict of start, end, arrival and slack, where slack is
# "unconstrained" for an unconstrained path, or an empty dict when the
# text holds no whole path.
proc worst_path {lines} {
    set path [dict create]
    foreach line $lines {
        if {[regexp {^Startpoint: (\S+)} $line -> start] && ![dict exists $path start]} {
            dict set path start $start
        } elseif {[regexp {^Endpoint: (\S+)} $line -> end] && ![dict exists $path end]} {
            dict set path end $end
        } elseif {[regexp {^\s*(-?[0-9.]+)\s+data arrival time$} $line -> arrival]
                && ![dict exists $path arrival]} {
            dict set path arrival $arrival
        } elseif {[regexp {^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $line -> slack status]} {
            dict set path slack "$slack ns ($status)"
        } elseif {[string trim $line] eq "(Path is unconstrained)"} {
            dict set path slack unconstrained
        }
    }
    foreach key {start end arrival slack} {
        if {![dict exists $path $key]} {
            return {}
        }
    }
    return $path
}

# Time the sampler in OpenSTA at each corner
#
# corners holds each corner's name and Liberty file. The SDC and the SPEF
# are read where given. Returns a dict of problems and paths. The problems
# are a non-zero exit, every line with a warning or an error, a missing or
# unparsed section, a driver left without parasitics, a corner with no
# worst path, and every cell input pin whose slew and every cell output
# whose load lies outside the index of that corner's Liberty. The paths
# hold the worst path of each corner (see worst_path).
proc time_sampler {corners netlist sdc {spef ""}} {
    set ranges [dict create]
    dict for {corner liberty} $corners {
        dict set ranges $corner [liberty_ranges $liberty]
    }
    set folder [scratch views-timing]
    file mkdir $folder
    set script [file join $folder timing.tcl]
    timing_script $script $corners $netlist $sdc $spef
    set result [run sta -no_init -exit $script]
    file delete -force $folder

    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]"
    }
    set lines [split [dict get $result stdout][dict get $result stderr] \n]
    foreach line $lines {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems [string trim $line]
        }
    }

    # split the output into sections
    set sections [dict create]
    set section ""
    foreach line $lines {
        if {[regexp {^sta: (start|annotation|pins|done)$} $line -> name]
                || [regexp {^sta: (worst path \S+)$} $line -> name]} {
            set section $name
            dict set sections $section {}
        } elseif {$section eq "pins" && [regexp {^sta: (slew|load) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line \
                -> kind corner pin cell low high]} {
            dict lappend sections pins [list $kind $corner $pin $cell $low $high]
        } elseif {$section in {pins done} && [string trim $line] ne ""} {
            lappend problems "unparsed: $line"
        } elseif {$section ne ""} {
            dict lappend sections $section $line
        }
    }
    set expected [list start pins done {*}[lmap corner [dict keys $corners] {string cat "worst path " $corner}]]
    if {$spef ne ""} {
        lappend expected annotation
    }
    foreach name $expected {
        if {![dict exists $sections $name]} {
            lappend problems "no $name section"
        }
    }

    # check every driver's parasitics
    if {$spef ne "" && [dict exists $sections annotation]} {
        set text [join [dict get $sections annotation] \n]
        if {![regexp {Found (\d+) unannotated drivers} $text -> bare]
                || ![regexp {Found (\d+) partially unannotated drivers} $text -> partial]} {
            lappend problems "unparsed annotation: $text"
        } elseif {$bare || $partial} {
            lappend problems "$bare drivers without parasitics and $partial with some"
        }
    }

    # read each corner's worst path
    set paths [dict create]
    foreach corner [dict keys $corners] {
        if {![dict exists $sections "worst path $corner"]} {
            continue
        }
        set path [worst_path [dict get $sections "worst path $corner"]]
        if {![dict size $path]} {
            lappend problems "$corner: no worst path reported"
            continue
        }
        dict set paths $corner $path
    }

    # hold slews and loads to the index
    set counts [dict create]
    if {[dict exists $sections pins]} {
        foreach entry [dict get $sections pins] {
            lassign $entry kind corner pin cell low high
            dict incr counts $corner
            set key [lindex [split $pin /] end]
            set unit [expr {$kind eq "slew" ? "ns" : "pF"}]
            if {![dict exists $ranges $corner $cell $key]} {
                lappend problems "$corner: $pin of $cell has no index in [dict get $corners $corner]"
                continue
            }
            if {![string is double -strict $low] || ![string is double -strict $high]} {
                lappend problems "$corner: $pin $kind '$low' to '$high' is not a number"
                continue
            }
            lassign [dict get $ranges $corner $cell $key] first last
            set slack [expr {1e-6 * $last}]
            if {$low < $first - $slack} {
                lappend problems "$corner: $pin $kind $low $unit lies under the index's first entry $first $unit"
            }
            if {$high > $last + $slack} {
                lappend problems "$corner: $pin $kind $high $unit lies over the index's last entry $last $unit"
            }
        }
    }
    foreach corner [dict keys $corners] {
        if {![dict exists $counts $corner]} {
            lappend problems "$corner: no pin reported"
        }
    }
    return [dict create problems $problems paths $paths]
}

# Print the worst path of each corner
proc print_paths {timing} {
    dict for {corner path} [dict get $timing paths] {
        puts "    views: $corner worst path [dict get $path start] to [dict get $path end],\
            arrival [dict get $path arrival] ns, slack [dict get $path slack]"
    }
}

set corners [liberty_corners]

test views-sta-timing "OpenSTA times the sampler under block/sampler.sdc at both corners with every slew and load inside the Liberty's index" -body {
    puts "    views: timing rtl/sampler.v under block/sampler.sdc at [join [dict keys $corners] { and }]"
    set timing [time_sampler $corners rtl/sampler.v block/sampler.sdc]
    print_paths $timing
    list [dict keys $corners] [dict get $timing problems] \
        {*}[lmap corner [dict keys $corners] {dict get $timing paths $corner slack}]
} -match glob -result {{tt ss} {} {* ns (MET)} {* ns (MET)}}

# Return the corner, kind and side of each slew or load off the index
proc off_index {problems} {
    lsort -unique [lmap problem $problems {
        if {![regexp {^(\S+): \S+ (slew|load) \S+ (?:ns|pF) lies (under|over) } $problem -> corner kind side]} {
            string cat "other: $problem"
        } else {
            list $corner $kind $side
        }
    }]
}

# Return the pins whose slew or load lies off the index
proc off_pins {problems} {
    lsort -unique [lmap problem $problems {
        if {![regexp {^\S+: (\S+) (slew|load) \S+ (?:ns|pF) lies (under|over) } $problem -> pin kind side]} {
            string cat "other: $problem"
        } else {
            list $pin $side
        }
    }]
}

# The 57 pins at each corner are the 48 cell inputs on the sampler's
# inputs and the 9 cell outputs that drive its outputs alone (z0, k0, k3,
# r0, r2 and both outputs of rq1 and rq2).
test views-sta-bare "without the SDC every port is read at 0 ns and 0 pF, under the index at both corners" -body {
    puts "    views: timing rtl/sampler.v with no SDC at [join [dict keys $corners] { and }]"
    set problems [dict get [time_sampler $corners rtl/sampler.v ""] problems]
    set pins [off_pins $problems]
    list [off_index $problems] [llength [lsearch -all $problems "tt: *"]] [llength [lsearch -all $problems "ss: *"]] \
        [expr {{x0/A under} in $pins}] [expr {{z0/X under} in $pins}] [expr {{y0/A under} in $pins}]
} -result {{{ss load under} {ss slew under} {tt load under} {tt slew under}} 57 57 1 1 0}

test views-bare-port "benches/bare_port.tcl puts every arc of hadra_xor2_2 at tt under the table's first entry at 0 ns and 0 pF" -body {
    set result [run tclsh benches/bare_port.tcl]
    set summary [lsearch -inline -glob [split [dict get $result stdout] \n] "bare_port: hadra_xor2_2 at 0 ns and 0 pF lies *"]
    puts "    $summary"
    if {![regexp {lies ([0-9.]+) to ([0-9.]+) % under} $summary -> least most]} {
        error "no summary in [dict get $result stdout][dict get $result stderr]"
    }
    list [dict get $result code] [expr {$least > 0 && $most >= $least}] \
        [llength [lsearch -all -glob [split [dict get $result stdout] \n] "bare_port: at * the driving cell's input at 0 ns moves*"]]
} -result {0 1 2}

test views-bare-port-missing "benches/bare_port.tcl fails on a missing Liberty, a garbled Liberty and an unknown cell" -body {
    lmap arguments {{hadra_xor2_2 lib/hadra__none.lib} {hadra_xor2_2 tests/cases/liberty_junk.lib} {hadra_none_1}} {
        set result [run tclsh benches/bare_port.tcl {*}$arguments]
        list [dict get $result code] [lindex [split [dict get $result stderr] \n] 0]
    }
} -match glob -result {{1 {liberty: lib/hadra__none.lib not found}} {1 {liberty: *liberty_junk.lib*}} {1 {liberty: 0 groups cell (hadra_none_1) where one was expected}}}

test views-sta-sdc-missing "a missing SDC fails" -body {
    lrange [dict get [time_sampler $corners rtl/sampler.v tests/cases/none.sdc] problems] 0 1
} -match glob -result {{exit [1-9]*} {Error *cannot open 'tests/cases/none.sdc'*}}

test views-sta-sdc-garbled "an SDC with an unclosed bracket fails" -body {
    lrange [dict get [time_sampler $corners rtl/sampler.v tests/cases/views_garbled.sdc] problems] 0 1
} -match glob -result {{exit [1-9]*} {Error *views_garbled.sdc*incomplete command*}}

test views-sta-liberty-missing "a missing Liberty fails" -body {
    time_sampler {tt lib/hadra__none.lib} rtl/sampler.v block/sampler.sdc
} -returnCodes error -result {liberty: lib/hadra__none.lib not found}

test views-sta-liberty-garbled "a garbled Liberty fails" -body {
    time_sampler {tt tests/cases/liberty_junk.lib} rtl/sampler.v block/sampler.sdc
} -returnCodes error -match glob -result {liberty: *liberty_junk.lib*}

# Write an SDC that sets the slews of every input and the load of p
proc limits_sdc {path rise fall least greatest} {
    set channel [open $path w]
    puts $channel [join [list \
        "create_clock -name virtual_clock -period 100000" \
        "set_input_delay 0 -clock virtual_clock \[all_inputs\]" \
        "set_output_delay 0 -clock virtual_clock \[all_outputs\]" \
        "set_input_transition -rise $rise \[all_inputs\]" \
        "set_input_transition -fall $fall \[all_inputs\]" \
        "set_load 0.004 \[all_outputs\]" \
        "set_load -min $least \[get_ports p\]" \
        "set_load -max $greatest \[get_ports p\]"] \n]
    close $channel
}

# Take the ends of the tt index of hadra_xor2_1's A slews and hadra_xor2_2's
# X loads, and values a thousandth past them
set tt [dict create tt [dict get $corners tt]]
lassign [dict get [liberty_ranges [dict get $tt tt]] hadra_xor2_1 A] first_slew last_slew
lassign [dict get [liberty_ranges [dict get $tt tt]] hadra_xor2_2 X] first_load last_load
set under_slew [expr {$first_slew * 0.999}]
set over_slew [expr {$last_slew * 1.001}]
set under_load [expr {$first_load * 0.999}]
set over_load [expr {$last_load * 1.001}]

# Time the sampler at tt with set slews and load, and return what lies off the index at x0 and z0
proc limits {rise fall least greatest} {
    set folder [scratch views-limits]
    file mkdir $folder
    set sdc [file join $folder limits.sdc]
    limits_sdc $sdc $rise $fall $least $greatest
    puts [format "    views: tt with slews of %.6g ns rising and %.6g ns falling and p at %.6g to %.6g pF" \
        $rise $fall $least $greatest]
    set problems [dict get [time_sampler $::tt rtl/sampler.v $sdc] problems]
    file delete -force $folder
    lsearch -all -inline -regexp [off_pins $problems] {^(x0|z0)/|^other}
}

test views-sta-limits-1 "slews at the first entry and a load at the last lie inside" -body {
    limits $first_slew $first_slew $last_load $last_load
} -result {}

test views-sta-limits-2 "slews just under the first entry and a load just over the last lie off the index" -body {
    limits $under_slew $under_slew $over_load $over_load
} -result {{x0/A under} {x0/B under} {z0/X over}}

test views-sta-limits-3 "slews at the last entry and a load at the first lie inside" -body {
    limits $last_slew $last_slew $first_load $first_load
} -result {}

test views-sta-limits-4 "slews just over the last entry and a load just under the first lie off the index" -body {
    limits $over_slew $over_slew $under_load $under_load
} -result {{x0/A over} {x0/B over} {z0/X under}}

test views-sta-limits-5 "a rising slew under the index beside a falling one inside, and a min load under beside a max inside, lie under" -body {
    limits $under_slew $first_slew $under_load $first_load
} -result {{x0/A under} {x0/B under} {z0/X under}}

test views-sta-limits-6 "a falling slew under the index beside a rising one inside, and a max load under beside a min inside, lie under" -body {
    limits $first_slew $under_slew $first_load $under_load
} -result {{x0/A under} {x0/B under} {z0/X under}}

test views-sta-limits-7 "a falling slew over the index beside a rising one inside, and a max load over beside a min inside, lie over" -body {
    limits $last_slew $over_slew $last_load $over_load
} -result {{x0/A over} {x0/B over} {z0/X over}}

# Extract the routed sampler's parasitics in OpenROAD and write its SPEF
#
# Returns a dict of problems and counts, the drivers that
# report_parasitic_annotation finds without parasitics after
# extract_parasitics, after write_spef and after read_spef of that file.
# The problems are a non-zero exit, every line with a warning or an error,
# a count that is missing and a SPEF that was not written.
proc routed_spef {database spef} {
    if {![file isfile $database]} {
        error "$database not found; run make block first"
    }
    set folder [scratch views-extract]
    file mkdir $folder
    set script [file join $folder extract.tcl]
    set rules [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
    set channel [open $script w]
    puts $channel [join [list [list read_db $database] \
        [list read_liberty [dict get [liberty_corners] tt]] \
        [list extract_parasitics -ext_model_file $rules] \
        {puts "extract: after extract_parasitics"} {report_parasitic_annotation} \
        [list write_spef $spef] \
        {puts "extract: after write_spef"} {report_parasitic_annotation} \
        [list read_spef $spef] \
        {puts "extract: after read_spef"} {report_parasitic_annotation} \
        {puts "extract: done"}] \n]
    close $channel
    set result [run openroad -exit -no_init $script]
    file delete -force $folder

    set problems {}
    if {[dict get $result code] != 0} {
        lappend problems "exit [dict get $result code]"
    }
    set lines [split [dict get $result stdout][dict get $result stderr] \n]
    set counts {}
    set step ""
    foreach line $lines {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems [string trim $line]
        } elseif {[regexp {^extract: after (\S+)$} $line -> step]} {
            continue
        } elseif {$step ne "" && [regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
            lappend counts $count
            set step ""
        }
    }
    if {[llength $counts] != 3 || "extract: done" ni $lines} {
        lappend problems "[llength $counts] of 3 annotation counts read"
    }
    if {![file isfile $spef]} {
        lappend problems "$spef not written"
    }
    return [dict create problems $problems counts $counts]
}

set final [file join build block 6_final.odb]

test views-rc-annotation "after extract_parasitics and after write_spef every driver of the routed sampler lacks parasitics in OpenROAD, and after read_spef none does" -setup {
    set folder [scratch views-routed]
    file mkdir $folder
} -body {
    puts "    views: extracting $final"
    set extracted [routed_spef $final [file join $folder sampler.spef]]
    puts "    views: drivers without parasitics [join [dict get $extracted counts] {, then }]"
    list [dict get $extracted problems] {*}[dict get $extracted counts]
} -cleanup {
    file delete -force $folder
} -match regexp -result {^\{\} (\d+) \1 0$}

test views-rc-missing "a missing routed database fails" -body {
    routed_spef build/block/none.odb [file join [scratch views-rc-missing] none.spef]
} -returnCodes error -result {build/block/none.odb not found; run make block first}

test views-sta-routed "OpenSTA times the routed sampler with its SPEF under block/sampler.sdc at both corners with every slew and load inside the index" -setup {
    set folder [scratch views-routed]
    file mkdir $folder
    set spef [file join $folder sampler.spef]
} -body {
    set extracted [routed_spef $final $spef]
    puts "    views: timing rtl/sampler.v with $spef under block/sampler.sdc at [join [dict keys $corners] { and }]"
    set timing [time_sampler $corners rtl/sampler.v block/sampler.sdc $spef]
    print_paths $timing
    list [dict get $extracted problems] [dict get $timing problems] \
        {*}[lmap corner [dict keys $corners] {dict get $timing paths $corner slack}]
} -cleanup {
    file delete -force $folder
} -match glob -result {{} {} {* ns (MET)} {* ns (MET)}}

test views-sta-spef-missing "a missing SPEF fails" -body {
    lrange [dict get [time_sampler $corners rtl/sampler.v block/sampler.sdc tests/cases/none.spef] problems] 0 1
} -match glob -result {{exit [1-9]*} {*rror*none.spef*}}

test views-sta-spef-garbled "a SPEF cut off inside its first net fails" -body {
    lrange [dict get [time_sampler $corners rtl/sampler.v block/sampler.sdc tests/cases/views_garbled_spef.txt] problems] 0 1
} -match glob -result {{exit [1-9]*} {Error: *views_garbled_spef.txt line *, syntax error}}

test views-sta-spef-partial "a SPEF of one net leaves the other drivers without parasitics and fails" -body {
    dict get [time_sampler $corners rtl/sampler.v block/sampler.sdc tests/cases/views_partial_spef.txt] problems
} -result {{47 drivers without parasitics and 1 with some}}

cleanupTests
