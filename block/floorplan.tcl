# Sampler floorplan

source block/config.tcl
set start [clock seconds]
file mkdir $results

# read views and netlist
read_views
read_verilog $verilog
link_design $design

# Make the kit rows and, on every pair of them, a hadra_dbl row
initialize_floorplan -site unithd -additional_sites hadra_dbl \
    -die_area $die_area -core_area $core_area
source $platform/make_tracks.tcl

# place pins
place_pins -hor_layers [lindex $pin_layers 0] -ver_layers [lindex $pin_layers 1]

# place kit taps
tapcell -distance $tap_distance -tapcell_master $tap_master

# add the hadra taps
set block [ord::get_db_block]
foreach name $taps {
    if {[odb::dbInst_create $block [[ord::get_db] findMaster $tap_cell] $name] eq "NULL"} {
        error "cannot add $tap_cell $name"
    }
}

# Find the columns where kit taps sit in both halves of a double row
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set half [expr {round($row_height * $dbu)}]
set taps [dict create]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap_master} {
        set box [$inst getBBox]
        dict set taps [$inst getLocation] [list [$box xMin] [$box xMax]]
    }
}
set found {}
for {set y [$core yMin]} {$y + 2 * $half <= [$core yMax]} {incr y [expr {2 * $half}]} {
    set row {}
    foreach key [dict keys $taps] {
        lassign $key x y_tap
        if {$y_tap == $y && [dict exists $taps "$x [expr {$y + $half}]"]} {
            lappend row [list {*}[dict get $taps $key] $y]
        }
    }
    lappend found {*}[lsort -integer -index 0 $row]
}
if {[llength $found] < [llength $columns]} {
    error "[llength $columns] columns asked for but [llength $found] found"
}

# Return the instances of a pair, refusing a name not in the netlist
proc pair_instances {block names} {
    lmap name $names {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            error "the netlist has no instance $name"
        }
        set inst
    }
}

# Set a pair of instances in a row from x, left to right
proc set_pair {block names x y orient} {
    set dbu [$block getDbUnitsPerMicron]
    foreach inst [pair_instances $block $names] {
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        puts "block: [$inst getName] ([[$inst getMaster] getName]) fixed at [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] $orient"
        set x [[$inst getBBox] xMax]
    }
}

# Set each column's pairs on either side of it
foreach pairs $columns column $found {
    if {$pairs eq ""} {
        break
    }
    lassign $column left right y
    set orient [expr {($y - [$core yMin]) / (2 * $half) % 2 ? "MX" : "R0"}]
    lassign $pairs before after
    set width 0
    foreach inst [pair_instances $block $before] {
        incr width [[$inst getMaster] getWidth]
    }
    set_pair $block $before [expr {$left - $width}] $y $orient
    set_pair $block $after $right $y $orient
}

write_db $results/1_floorplan.odb
step_done floorplan $start
