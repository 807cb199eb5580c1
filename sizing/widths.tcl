# CDL width check

namespace eval hadra::widths {
    variable grid 0.01
    variable tolerance 1e-6
}

# Read a width vector
proc hadra::widths::read_sizes {path} {
    variable grid
    if {![file isfile $path]} {
        error "sizes file $path not found"
    }

    # source in a fresh child
    set child [interp create]
    set failed [catch {$child eval [list source $path]} message options]
    if {!$failed} {
        if {[$child eval {array exists sizes}]} {
            set failed 1
            set message "$path: sizes is an array, not a dict"
        } elseif {![$child eval {info exists sizes}]} {
            set failed 1
            set message "$path sets no sizes variable"
        } else {
            set sizes [$child eval {set sizes}]
        }
    } else {
        set message "$path: Tcl error: $message"
    }
    interp delete $child
    if {$failed} {
        error $message
    }

    # check shape
    if {[catch {dict size $sizes}]} {
        error "$path: sizes is not a dict of groups"
    }
    dict for {group entry} $sizes {
        if {[catch {dict size $entry}]} {
            error "$path: group $group: entry '$entry' is not a dict"
        }
        if {![dict exists $entry w]} {
            error "$path: group $group has no w"
        }
        set w [dict get $entry w]
        if {![string is double -strict $w] || $w <= 0} {
            error "$path: group $group: w '$w' is not a positive number"
        }
        set steps [expr {$w / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$path: group $group: w $w is off the $grid um grid"
        }
    }
    return $sizes
}

# Read the device widths of a CDL
proc hadra::widths::read_cdl {path} {
    if {![file isfile $path]} {
        error "CDL $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line]} {
            if {![llength $lines]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # collect device lines
    set devices [dict create]
    set seen [dict create]
    foreach item $lines {
        lassign $item number line
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set keyword [string tolower [lindex [split $line] 0]]
        if {$keyword in {.subckt .ends}} {
            continue
        }
        if {![string match x* $keyword] || [string length $keyword] < 2} {
            error "$path:$number: unparsed line '$line'"
        }
        set group [string range [lindex [split $line] 0] 1 end]
        set key [string tolower $group]
        if {[dict exists $seen $key]} {
            error "$path:$number: device X$group is named twice (first on line [dict get $seen $key])"
        }
        dict set seen $key $number

        # take the one w= value
        set values [regexp -all -inline -nocase {(?:^|\s)w=(\S*)} $line]
        if {[llength $values] == 0} {
            error "$path:$number: device X$group has no w="
        }
        if {[llength $values] > 2} {
            error "$path:$number: device X$group has more than one w="
        }
        set w [lindex $values 1]
        if {![string is double -strict $w] || $w <= 0} {
            error "$path:$number: device X$group: w='$w' is not a positive number"
        }
        dict set devices $group $w
    }
    if {![dict size $devices]} {
        return -code error -errorcode {HADRA WIDTHS NODEVICES} "$path has no device lines"
    }
    return $devices
}

# Compare CDL widths with a width vector
#
# SPICE names are case-blind, so groups are matched in lower case.
proc hadra::widths::compare {cdl sizes} {
    variable tolerance
    set problems {}
    set schematic [dict create]
    dict for {device w} $cdl {
        dict set schematic [string tolower $device] [list $device $w]
    }
    set vector [dict create]
    dict for {group entry} $sizes {
        dict set vector [string tolower $group] $group
    }

    # check groups against devices
    dict for {group entry} $sizes {
        set key [string tolower $group]
        if {![dict exists $schematic $key]} {
            lappend problems "group $group in sizes.tcl has no device X$group in the CDL"
            continue
        }
        set w [dict get $entry w]
        set drawn [lindex [dict get $schematic $key] 1]
        if {abs($drawn - $w) > $tolerance} {
            lappend problems "group $group: CDL w=$drawn, sizes.tcl w $w"
        }
    }

    # check devices against groups
    dict for {key item} $schematic {
        if {![dict exists $vector $key]} {
            lappend problems "device X[lindex $item 0] in the CDL has no group in sizes.tcl"
        }
    }
    return $problems
}

# Check one cell folder
#
# Returns a list: ok and the group count, skip, or fail and the problems.
proc hadra::widths::check_cell {root cell} {
    set folder [file join $root cells $cell]
    set sizes_path [file join $folder sizes.tcl]
    set cdl_path [file join $folder $cell.cdl]
    if {![file isdirectory $folder]} {
        return [list fail [list "no folder cells/$cell"]]
    }

    # handle a folder without sizes.tcl
    if {![file exists $sizes_path]} {
        if {![file exists $cdl_path]} {
            return [list fail [list "neither sizes.tcl nor $cell.cdl in cells/$cell"]]
        }
        if {[catch {read_cdl $cdl_path} devices options]} {
            if {[dict get $options -errorcode] eq {HADRA WIDTHS NODEVICES}} {
                return [list skip]
            }
            return [list fail [list $devices]]
        }
        return [list fail [list "$cell.cdl has devices ([join [dict keys $devices] {, }]) but cells/$cell has no sizes.tcl"]]
    }

    # compare
    #
    # A CDL without devices reads as empty here, so that a tap with an
    # empty vector passes and a vector with groups reports each of them.
    if {[catch {read_sizes $sizes_path} sizes]} {
        return [list fail [list $sizes]]
    }
    if {[catch {read_cdl $cdl_path} devices options]} {
        if {[dict get $options -errorcode] ne {HADRA WIDTHS NODEVICES}} {
            return [list fail [list $devices]]
        }
        set devices [dict create]
    }
    set problems [compare $devices $sizes]
    if {[llength $problems]} {
        return [list fail $problems]
    }
    return [list ok [dict size $sizes]]
}

# Run as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set cells $::argv
    if {![llength $cells]} {
        foreach folder [lsort [glob -nocomplain -types d -directory [file join $root cells] *]] {
            lappend cells [file tail $folder]
        }
    }
    if {![llength $cells]} {
        puts "widths: no cell folders under [file join $root cells]"
        exit 1
    }

    set failed 0
    foreach cell $cells {
        set result [hadra::widths::check_cell $root $cell]
        switch -- [lindex $result 0] {
            ok {
                puts "widths: $cell ok ([lindex $result 1] groups)"
            }
            skip {
                puts "widths: $cell has no devices, skipped"
            }
            fail {
                incr failed
                foreach problem [lindex $result 1] {
                    puts "widths: $cell: $problem"
                }
            }
        }
    }
    if {$failed} {
        puts "widths: $failed of [llength $cells] cells failed"
        exit 1
    }
}
