# Width vector into CDL

namespace eval hadra::apply {
    variable models {
        nfet_01v8_lvt {model sky130_fd_pr__nfet_01v8_lvt l 0.15}
        pfet_01v8     {model sky130_fd_pr__pfet_01v8 l 0.15}
        pfet_01v8_lvt {model sky130_fd_pr__pfet_01v8_lvt l 0.35}
    }
}

# Read one variable that a Tcl file sets, in a safe interpreter
proc hadra::apply::read_variable {path name what who} {
    if {![file readable $path]} {
        error "$who: cannot read $what $path"
    }
    set reader [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$reader eval $text} message]} {
            error "$who: $path: $message"
        }
        if {![$reader eval [list info exists $name]]} {
            error "$who: $path sets no $what"
        }
        set value [$reader eval [list set $name]]
    } finally {
        interp delete $reader
    }
    if {[catch {dict size $value}]} {
        error "$who: $path sets a $what that is not a dict"
    }
    return $value
}

# Read the width vector that a sizes file sets
proc hadra::apply::read_sizes {path} {
    return [read_variable $path sizes "width vector" apply]
}

# Format a width for a device line
proc hadra::apply::width {value} {
    if {abs(round($value * 100) - $value * 100) < 1e-6} {
        return [format %.2f $value]
    }
    return [format %.3f $value]
}

# Return the device of one group from its line's model and its flavour
proc hadra::apply::device {group model entry} {
    variable models
    if {![dict exists $entry w] || ![string is double -strict [dict get $entry w]] \
            || [dict get $entry w] <= 0} {
        error "apply: group $group has no positive width"
    }
    if {[string match *nfet* $model]} {
        if {[dict exists $entry flavour]} {
            error "apply: group $group is an nfet and takes no pull-up flavour"
        }
        set flavour nfet_01v8_lvt
    } elseif {[dict exists $entry flavour]} {
        set flavour [dict get $entry flavour]
        if {$flavour ni {pfet_01v8 pfet_01v8_lvt}} {
            error "apply: group $group has flavour '$flavour', not pfet_01v8 or pfet_01v8_lvt"
        }
    } else {
        set flavour pfet_01v8
    }
    return [dict merge [dict get $models $flavour] [dict create w [dict get $entry w]]]
}

# Rewrite the device lines of a CDL text from a width vector
#
# Every device line is Xgroup D G S B model w=W l=L, and its group must be
# in the vector, as every group of the vector must have a line.
proc hadra::apply::rewrite {text sizes source} {
    set lines {}
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^X(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$} $line -> group nodes model rest]} {
            if {[regexp -nocase {^\s*[xm]\S*\s.*sky130_fd_pr__} $line]} {
                error "apply: $source:$number: cannot read device line '$line'"
            }
            lappend lines $line
            continue
        }
        if {![dict exists $sizes $group]} {
            error "apply: $source:$number: group $group is not in the width vector"
        }
        if {$group in $seen} {
            error "apply: $source:$number: group $group has a second device line"
        }
        lappend seen $group
        if {![regexp {^w=\S+\s+l=\S+$} [string trim $rest]]} {
            error "apply: $source:$number: device $group has '$rest', not w= and l="
        }
        set device [device $group $model [dict get $sizes $group]]
        lappend lines [format "X%s %s %s w=%s l=%.2f" $group $nodes [dict get $device model] \
            [width [dict get $device w]] [dict get $device l]]
    }
    foreach group [dict keys $sizes] {
        if {$group ni $seen} {
            error "apply: $source has no device line for group $group"
        }
    }
    return [join $lines \n]
}

# Write the committed CDL of a cell with the widths of a vector to a file
proc hadra::apply::write_cdl {root cell sizes target} {
    set source [file join $root cells $cell $cell.cdl]
    if {![file readable $source]} {
        error "apply: cannot read $source"
    }
    set channel [open $source r]
    set text [read -nonewline $channel]
    close $channel
    set result [rewrite $text $sizes $source]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel $result
    close $channel
    return $target
}

# Write a cell's CDL from a width vector
#
# With no folder the committed CDL is rewritten in place; otherwise the
# CDL goes to FOLDER/CELL/CELL.cdl, where signoff extract reads it through
# cdl_dir.
proc hadra::apply::main {argv} {
    set usage "apply: usage: tclsh sizing/apply.tcl CELL ?--sizes PATH? ?--to FOLDER?"
    set root [file dirname [file dirname [file normalize [info script]]]]
    set rest [lassign $argv cell]
    if {$cell eq "" || [string match -* $cell]} {
        error $usage
    }
    set sizes_path [file join $root cells $cell sizes.tcl]
    set folder ""
    while {[llength $rest]} {
        set rest [lassign $rest option value]
        switch -- $option {
            --sizes {set sizes_path $value}
            --to {set folder $value}
            default {error $usage}
        }
        if {$value eq ""} {
            error $usage
        }
    }
    if {$folder eq ""} {
        set target [file join $root cells $cell $cell.cdl]
    } else {
        set target [file join $folder $cell $cell.cdl]
    }
    write_cdl $root $cell [read_sizes $sizes_path] $target
    puts "apply: $cell from [file tail $sizes_path] to $target"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {hadra::apply::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
