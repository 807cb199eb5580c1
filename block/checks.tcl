# Sampler block checks

namespace eval hadra::block {
    variable row_height 2.72
    variable rail_width 0.48

    # kit masters that may sit in a block of hadra cells
    variable kit_allowed {^sky130_fd_sc_hd__(tapvpwrvgnd_1|fill_[0-9]+|conb_1)$}
    variable kit_tap {^sky130_fd_sc_hd__tapvpwrvgnd_1$}
    variable kit_fill {^sky130_fd_sc_hd__fill_[0-9]+$}
}

# Read a database, refusing a missing file
proc hadra::block::load {path} {
    if {![file isfile $path]} {
        error "no database at $path"
    }
    read_db $path
    set block [ord::get_db_block]
    if {$block eq "NULL"} {
        error "$path holds no block"
    }
    return $block
}

# Merge intervals and report whether they cover lo to hi
proc hadra::block::covers {intervals lo hi} {
    set reach $lo
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {$a > $reach} {
            return 0
        }
        set reach [expr {max($reach, $b)}]
    }
    return [expr {$reach >= $hi}]
}

# Check the net of every met1 rail of the loaded block
#
# A rail sits at the core bottom plus k row heights, VGND for even k and
# VPWR for odd k, and spans the core. Every met1 special wire must be one
# of these rails. Returns the rail count; raises an error that lists every
# fault found.
proc hadra::block::rails {block} {
    variable row_height
    variable rail_width
    set dbu [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    set pitch [expr {round($row_height * $dbu)}]
    set width [expr {round($rail_width * $dbu)}]
    set span [expr {[$core yMax] - [$core yMin]}]
    if {$span <= 0 || $span % $pitch} {
        error "the core height [expr {double($span) / $dbu}] um is no whole number of $row_height um rows"
    }

    # gather met1 special wires by centre height
    set found [dict create]
    set faults {}
    foreach net [$block getNets] {
        foreach wire [$net getSWires] {
            foreach box [$wire getWires] {
                if {[$box isVia] || [[$box getTechLayer] getName] ne "met1"} {
                    continue
                }
                set name [$net getName]
                set y [expr {([$box yMin] + [$box yMax]) / 2}]
                set k [expr {double($y - [$core yMin]) / $pitch}]
                if {$k != round($k) || $k < 0 || $k > $span / $pitch} {
                    lappend faults "a met1 wire of $name at y = [expr {double($y) / $dbu}] um is on no rail"
                    continue
                }
                if {[$box yMax] - [$box yMin] != $width} {
                    lappend faults "the met1 rail of $name at y = [expr {double($y) / $dbu}] um is not $rail_width um wide"
                }
                dict lappend found [expr {round($k)}] [list $name [$box xMin] [$box xMax]]
            }
        }
    }

    # judge each rail
    for {set k 0} {$k <= $span / $pitch} {incr k} {
        set want [expr {$k % 2 ? "VPWR" : "VGND"}]
        set y [expr {double([$core yMin] + $k * $pitch) / $dbu}]
        if {![dict exists $found $k]} {
            lappend faults "no met1 rail at y = $y um (k = $k)"
            continue
        }
        set nets [lsort -unique [lmap piece [dict get $found $k] {lindex $piece 0}]]
        if {$nets ne [list $want]} {
            lappend faults "the met1 rail at y = $y um (k = $k) is on [join $nets {, }], not $want"
            continue
        }
        set pieces [lmap piece [dict get $found $k] {lrange $piece 1 2}]
        if {![covers $pieces [$core xMin] [$core xMax]]} {
            lappend faults "the met1 rail at y = $y um (k = $k) does not span the core"
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return [expr {$span / $pitch + 1}]
}

# Check every master of the loaded block
#
# Allowed are the named hadra cells and the kit's tap, fill and conb_1.
# Returns a dict of master to instance count; raises an error that lists
# every other master with one of its instances.
proc hadra::block::masters {block cells} {
    variable kit_allowed
    set counts [dict create]
    set wrong [dict create]
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        dict incr counts $master
        if {$master ni $cells && ![regexp $kit_allowed $master]} {
            dict set wrong $master [$inst getName]
        }
    }
    if {![dict size $counts]} {
        error "the block has no instance"
    }
    if {[dict size $wrong]} {
        error [join [dict values [dict map {master inst} $wrong {
            set inst "$master is not allowed beside hadra cells (instance $inst)"
        }]] \n]
    }
    return $counts
}

# Return the kind of a master: hadra, tap, fill or other
proc hadra::block::kind {master cells} {
    variable kit_tap
    variable kit_fill
    if {$master in $cells} {
        return hadra
    }
    if {[regexp $kit_tap $master]} {
        return tap
    }
    if {[regexp $kit_fill $master]} {
        return fill
    }
    return other
}

# Check the neighbours of every hadra master in the loaded block
#
# Each master must abut another hadra cell, and abut the kit's tap and
# fill cells on its own left and right edges, each in the lower and in the
# upper half of its double row. Returns a dict of master to the junctions
# found, as KIND/EDGE/HALF; raises an error that lists every master
# missing one.
proc hadra::block::junctions {block cells} {
    variable row_height
    set half [expr {round($row_height * [$block getDbUnitsPerMicron])}]

    # index instances by left and right edge
    set starts [dict create]
    set ends [dict create]
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        set kind [kind [[$inst getMaster] getName] $cells]
        dict lappend starts [$box xMin] [list $kind [$box yMin] [$box yMax]]
        dict lappend ends [$box xMax] [list $kind [$box yMin] [$box yMax]]
    }

    # Record what each hadra cell touches on either side
    set seen [dict create]
    foreach cell $cells {
        dict set seen $cell {}
    }
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {$master ni $cells} {
            continue
        }
        set box [$inst getBBox]
        set halves [list lower [$box yMin] upper [expr {[$box yMin] + $half}]]

        # Name the edges in the cell's own frame, which MY and R180 mirror
        set sides {left right}
        if {[$inst getOrient] in {MY R180}} {
            set sides {right left}
        }
        foreach edges [list $ends $starts] x [list [$box xMin] [$box xMax]] side $sides {
            if {![dict exists $edges $x]} {
                continue
            }
            foreach neighbour [dict get $edges $x] {
                lassign $neighbour kind y0 y1
                if {$y1 <= [$box yMin] || $y0 >= [$box yMax]} {
                    continue
                }
                if {$kind eq "hadra"} {
                    dict lappend seen $master hadra
                    continue
                }
                foreach {name y} $halves {
                    if {$y0 <= $y && $y1 >= $y + $half} {
                        dict lappend seen $master $kind/$side/$name
                    }
                }
            }
        }
    }

    # judge each master
    set faults {}
    foreach cell $cells {
        set have [lsort -unique [dict get $seen $cell]]
        dict set seen $cell $have
        if {"hadra" ni $have} {
            lappend faults "$cell abuts no other hadra cell"
        }
        foreach kind {tap fill} {
            foreach side {left right} {
                foreach name {lower upper} {
                    if {"$kind/$side/$name" ni $have} {
                        lappend faults "$cell abuts no kit $kind on its $side edge in its $name half"
                    }
                }
            }
        }
    }
    if {[llength $faults]} {
        error [join $faults \n]
    }
    return $seen
}
