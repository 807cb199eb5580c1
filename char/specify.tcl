# Verilog specify delays

foreach part {liberty function} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval hadra::specify {
    variable marker "// path delays in ns from the typical Liberty at its middle slew and load,\
written by char/specify.tcl"
}

# Return the path delays of one cell
#
# Each path from an input to an output takes the middle entry (the middle
# slew and the middle load) of its cell_rise and cell_fall tables, and
# where several timing groups share the path, the longest. Returns a list
# of {related output rise fall}.
proc hadra::specify::paths {library cell} {
    set found [dict create]
    foreach entry [hadra::liberty::delay_tables $library $cell] {
        set table [dict get $entry table]
        set rows [dict get $table values]
        set row [expr {[llength $rows] / 2}]
        set column [expr {[llength [lindex $rows 0]] / 2}]
        set delay [lindex $rows $row $column]
        set key [list [dict get $entry related] [dict get $entry output]]
        set edge [dict get $entry edge]
        if {![dict exists $found $key $edge] || $delay > [dict get $found $key $edge]} {
            dict set found $key $edge $delay
        }
    }
    set paths {}
    dict for {key edges} $found {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "specify: $cell has no cell_$edge table from [lindex $key 0] to [lindex $key 1]"
            }
        }
        lappend paths [list {*}$key [dict get $edges rise] [dict get $edges fall]]
    }
    return $paths
}

# Return the specify block of one cell
proc hadra::specify::block {paths} {
    variable marker
    set lines [list "    $marker" "    specify"]
    foreach path $paths {
        lassign $path related output rise fall
        lappend lines [format "        (%s => %s) = (%.4f, %.4f);" $related $output $rise $fall]
    }
    lappend lines "    endspecify"
    return $lines
}

# Put a specify block into the text of a Verilog model
#
# An earlier block with its marker line is replaced. The block goes just
# ahead of endmodule.
proc hadra::specify::insert {text block} {
    variable marker
    set lines [split $text \n]
    set kept {}
    set skipping 0
    set inserted 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq $marker} {
            set skipping 1
            continue
        }
        if {$skipping} {
            if {$trimmed eq "endspecify"} {
                set skipping 0
            }
            continue
        }
        if {$trimmed eq "specify"} {
            error "specify: the model holds a specify block that char/specify.tcl did not write"
        }
        if {$trimmed eq "endmodule"} {
            if {$inserted} {
                error "specify: the model holds more than one module"
            }
            if {[lindex $kept end] ne ""} {
                lappend kept ""
            }
            lappend kept {*}$block
            set inserted 1
        }
        lappend kept $line
    }
    if {$skipping} {
        error "specify: the model's specify block has no endspecify"
    }
    if {!$inserted} {
        error "specify: the model has no endmodule"
    }
    return [join $kept \n]
}

# Write the specify block of every cell in a library into its model
proc hadra::specify::main {arguments} {
    if {[llength $arguments] < 1} {
        error "specify: usage: tclsh char/specify.tcl LIBERTY ?CELL ...?"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set library [hadra::liberty::read [lindex $arguments 0]]
    set cells [lrange $arguments 1 end]
    if {![llength $cells]} {
        set cells [lmap cell [hadra::liberty::children $library cell] {lindex [dict get $cell names] 0}]
    }
    foreach cell $cells {
        set path [file join $root cells $cell $cell.v]
        if {![file isfile $path]} {
            error "specify: $path not found"
        }
        set channel [open $path r]
        set text [read -nonewline $channel]
        close $channel
        set text [insert $text [block [paths $library $cell]]]

        # check that the model still reads before it replaces the old one
        set channel [open $path.new w]
        puts $channel $text
        close $channel
        if {[catch {hadra::function::read_model $path.new} message]} {
            file delete $path.new
            error "specify: the new model of $cell does not read: $message"
        }
        file rename -force $path.new $path
        puts "specify: wrote the delays of $cell"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {hadra::specify::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
