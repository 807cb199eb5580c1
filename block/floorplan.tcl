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

# Find the columns where kit taps sit in both halves of a double row
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set half [expr {round($row_height * $dbu)}]
set taps [dict create]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap_master} {
        dict set taps [$inst getLocation] [[$inst getBBox] xMax]
    }
}
set columns {}
for {set y [$core yMin]} {$y + 2 * $half <= [$core yMax]} {incr y [expr {2 * $half}]} {
    set row {}
    foreach key [dict keys $taps] {
        lassign $key x y_tap
        if {$y_tap == $y && [dict exists $taps "$x [expr {$y + $half}]"]} {
            lappend row [list [dict get $taps $key] $y]
        }
    }
    lappend columns {*}[lsort -integer -index 0 $row]
}
if {[llength $columns] < [llength $pairs]} {
    error "[llength $pairs] pairs but [llength $columns] columns of kit taps"
}

# Set each fixed pair right of its column
foreach names $pairs column $columns {
    if {$names eq ""} {
        break
    }
    lassign $column x y
    set orient [expr {($y - [$core yMin]) / (2 * $half) % 2 ? "MX" : "R0"}]
    foreach name $names {
        set inst [$block findInst $name]
        if {$inst eq "NULL"} {
            error "the netlist has no instance $name"
        }
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        puts "block: $name ([[$inst getMaster] getName]) fixed at [expr {double($x) / $dbu}] [expr {double($y) / $dbu}] $orient"
        set x [[$inst getBBox] xMax]
    }
}

write_db $results/1_floorplan.odb
step_done floorplan $start
