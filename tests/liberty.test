# Liberty reader and library tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root char liberty.tcl]
set cases [file join $root tests cases]
cd $root

# Read a stand-in library and its buffer's delay tables
proc stand_in {name} {
    global cases
    set library [hadra::liberty::read [file join $cases $name.lib]]
    return [hadra::liberty::delay_tables $library stand_in]
}

# reading
test liberty-1.1 {both built libraries read, with the delay tables of each cell} -body {
    lmap name {hadra__tt_025C_0v50 hadra__ss_n40C_0v50} {
        set path [file join $root build lib $name.lib]
        if {![file isfile $path]} {
            error "$path not found; run make lib"
        }
        set library [hadra::liberty::read $path]
        set counts [lmap cell {hadra_xor2_1 hadra_xor2_2 hadra_lingh_1 hadra_hypq_1 hadra_r3_1 hadra_rq3_1} {
            llength [hadra::liberty::delay_tables $library $cell]
        }]
        puts "    $name: [join $counts { and }] delay tables"
        list [lindex [dict get $library names] 0] {*}$counts
    }
} -result {{hadra__tt_025C_0v50 8 8 8 8 8 16} {hadra__ss_n40C_0v50 8 8 8 8 8 16}}

test liberty-1.2 {both committed libraries read} -body {
    lmap name {hadra__tt_025C_0v50 hadra__ss_n40C_0v50} {
        lindex [dict get [hadra::liberty::read [file join $root lib $name.lib]] names] 0
    }
} -result {hadra__tt_025C_0v50 hadra__ss_n40C_0v50}

test liberty-1.3 {the stand-in library reads its table through the template} -body {
    set found [lindex [stand_in liberty_base] 0]
    list [dict get $found output] [dict get $found related] [dict get $found sense] [dict get $found edge] \
        [dict get $found table]
} -result {X A positive_unate rise {index_1 {10.0 20.0 40.0} index_2 {0.001 0.004 0.016}\
    values {{100.0 110.0 150.0} {105.0 120.0 160.0} {115.0 130.0 170.0}}}}

test liberty-1.4 {a missing closing brace fails where the file ends} -body {
    stand_in liberty_no_brace
} -returnCodes error -match glob -result {liberty: */liberty_no_brace.lib:32: the file ends early, at '\}'}

test liberty-1.5 {an unquoted junk word after a value fails at its line} -body {
    stand_in liberty_junk
} -returnCodes error -match glob -result {liberty: */liberty_junk.lib:13: attribute area holds more than one word, at 'junk'}

test liberty-1.6 {a values list of the wrong length fails at its table's line} -body {
    stand_in liberty_values_length
} -returnCodes error -match glob -result {liberty: */liberty_values_length.lib:27: cell_fall holds 8 values for a 3 by 3 table}

test liberty-1.7 {a simple attribute given twice fails at its second line} -body {
    stand_in liberty_twice
} -returnCodes error -match glob -result {liberty: */liberty_twice.lib:17: attribute capacitance is given twice, at 'capacitance'}

test liberty-1.8 {a character outside Liberty fails at its line} -body {
    hadra::liberty::parse "library (x) \{\n    area : 1;\n    area2 : @;\n\}" text
} -returnCodes error -result "liberty: text:3: cannot read '@;\n\}'"

test liberty-1.9 {a missing file fails} -body {
    hadra::liberty::read [file join $cases missing.lib]
} -returnCodes error -match glob -result {liberty: */missing.lib not found}

# table_at
set stand_in_table [dict get [lindex [stand_in liberty_base] 0] table]

test liberty-2.1 {a grid point gives its own entry} -body {
    list [hadra::liberty::table_at $stand_in_table 10 0.001] [hadra::liberty::table_at $stand_in_table 40 0.016] \
        [hadra::liberty::table_at $stand_in_table 20 0.004]
} -result {100.0 170.0 120.0}

test liberty-2.2 {an off-grid point is interpolated on both axes} -body {
    # 15 ns is half way from 10 to 20 and 0.007 pF a quarter of the way
    # from 0.004 to 0.016: 0.5 (0.75 110 + 0.25 150) + 0.5 (0.75 120 + 0.25 160) = 125
    # 25 ns is a quarter of the way from 20 to 40:
    # 0.75 (0.75 120 + 0.25 160) + 0.25 (0.75 130 + 0.25 170) = 132.5
    list [format %.6g [hadra::liberty::table_at $stand_in_table 15 0.007]] \
        [format %.6g [hadra::liberty::table_at $stand_in_table 25 0.007]]
} -result {125 132.5}

test liberty-2.3 {a point just inside each end of each axis passes} -body {
    lmap point {{10.000001 0.004} {39.999999 0.004} {20 0.001000001} {20 0.015999999}} {
        format %.4f [hadra::liberty::table_at $stand_in_table {*}$point]
    }
} -result {110.0000 130.0000 105.0000 160.0000}

test liberty-2.4 {a point just past each end of each axis fails} -body {
    set results {}
    foreach point {{9.999999 0.004} {40.000001 0.004} {20 0.000999999} {20 0.016000001}} {
        lappend results [list [catch {hadra::liberty::table_at $stand_in_table {*}$point} message] $message]
    }
    join $results \n
} -result [join {
    {1 {liberty: index_1 value 9.999999 lies outside the table's range 10.0 to 40.0}}
    {1 {liberty: index_1 value 40.000001 lies outside the table's range 10.0 to 40.0}}
    {1 {liberty: index_2 value 0.000999999 lies outside the table's range 0.001 to 0.016}}
    {1 {liberty: index_2 value 0.016000001 lies outside the table's range 0.001 to 0.016}}
} \n]

test liberty-2.5 {a garbled, empty, nan or infinite point fails} -body {
    set results {}
    foreach point {{1.6e-0x7 0.004} {20 {}} {nan 0.004} {20 inf}} {
        lappend results [list [catch {hadra::liberty::table_at $stand_in_table {*}$point} message] $message]
    }
    join $results \n
} -result [join {
    {1 {liberty: index_1 value '1.6e-0x7' is not a number}}
    {1 {liberty: index_2 value '' is not a number}}
    {1 {liberty: index_1 value 'nan' is not a number}}
    {1 {liberty: index_2 value inf lies outside the table's range 0.001 to 0.016}}
} \n]

# slowest_delay
test liberty-3.1 {the slowest delay of a cell is its slower edge} -body {
    hadra::liberty::slowest_delay [hadra::liberty::read [file join $cases liberty_base.lib]] stand_in 15 0.007
} -result 125.0

# drive ratio
#
# hadra_xor2_2 must have at most half the load slope of hadra_xor2_1 on
# each output edge. The slope is taken at the middle slew, from the least
# to the largest load, on the arc whose slope is the largest.

# Return the largest load slope of each output edge of a cell, in ns/pF
proc load_slopes {library cell} {
    set slopes [dict create rise 0.0 fall 0.0]
    foreach found [hadra::liberty::delay_tables $library $cell] {
        set table [dict get $found table]
        set loads [dict get $table index_2]
        set rows [dict get $table values]
        set row [lindex $rows [expr {[llength $rows] / 2}]]
        set slope [expr {([lindex $row end] - [lindex $row 0]) / ([lindex $loads end] - [lindex $loads 0])}]
        if {$slope <= 0} {
            error "$cell has a [dict get $found edge] slope of $slope ns/pF from [dict get $found related]"
        }
        set edge [dict get $found edge]
        dict set slopes $edge [expr {max([dict get $slopes $edge], $slope)}]
    }
    return $slopes
}

test liberty-4.1 {hadra_xor2_2 has at most half the load slope of hadra_xor2_1 on each edge} -body {
    set results {}
    foreach name {hadra__tt_025C_0v50 hadra__ss_n40C_0v50} {
        set library [hadra::liberty::read [file join $root lib $name.lib]]
        set weak [load_slopes $library hadra_xor2_1]
        set strong [load_slopes $library hadra_xor2_2]
        foreach edge {rise fall} {
            set ratio [expr {[dict get $strong $edge] / [dict get $weak $edge]}]
            puts [format "    %s %s: %.4g over %.4g ns/pF, ratio %.3f" $name $edge \
                [dict get $strong $edge] [dict get $weak $edge] $ratio]
            lappend results [list $name $edge [expr {$ratio <= 0.5}]]
        }
    }
    set results
} -result {{hadra__tt_025C_0v50 rise 1} {hadra__tt_025C_0v50 fall 1}\
    {hadra__ss_n40C_0v50 rise 1} {hadra__ss_n40C_0v50 fall 1}}

test liberty-4.2 {the slope is the largest over the arcs, in either order} -body {
    set library [hadra::liberty::read [file join $cases liberty_two_groups.lib]]
    lmap cell {positive_first negative_first} {
        dict map {edge slope} [load_slopes $library $cell] {format %.1f $slope}
    }
} -result {{rise 3666.7 fall 5000.0} {rise 3666.7 fall 5000.0}}


# footprints
test liberty-5.1 {cells of one function share a footprint whatever their drive} -body {
    lmap name {hadra_xor2_1 hadra_xor2_2 hadra_xor2_12 hadra_a_b_0} {hadra::liberty::footprint $name}
} -result {hadra_xor2 hadra_xor2 hadra_xor2 hadra_a_b}

test liberty-5.2 {a cell name without a drive suffix has no footprint} -body {
    set results {}
    foreach name {hadra_xor2 hadra_xor2_ hadra_xor2_x1 hadra_xor2_1a hadra__1 {}} {
        lappend results [list [catch {hadra::liberty::footprint $name} message] $message]
    }
    join $results \n
} -result [join {
    {1 {liberty: cell name 'hadra_xor2' has no drive suffix, so it has no footprint}}
    {1 {liberty: cell name 'hadra_xor2_' has no drive suffix, so it has no footprint}}
    {1 {liberty: cell name 'hadra_xor2_x1' has no drive suffix, so it has no footprint}}
    {1 {liberty: cell name 'hadra_xor2_1a' has no drive suffix, so it has no footprint}}
    {1 {liberty: cell name 'hadra__1' has no drive suffix, so it has no footprint}}
    {1 {liberty: cell name '' has no drive suffix, so it has no footprint}}
} \n]

# Write a library of bare cells and return its path
proc bare_library {folder names} {
    file mkdir $folder
    set cells [lmap name $names {
        dict create name $name area 12.512 leakage [list [dict create A 0] 1e-12] inputs {} outputs {}
    }]
    set path [file join $folder bare.lib]
    hadra::liberty::write $path [dict create name hadra__tt_025C_0v50 process tt temp 25 vdd 0.5 \
        slews_ns {1 2} loads_ff {1 2} generator tests/liberty.test cells $cells]
    return $path
}

test liberty-5.3 {the writer gives each cell its footprint, which the reader takes back} -setup {
    set folder [scratch liberty-footprint]
} -body {
    set library [hadra::liberty::read [bare_library $folder {hadra_xor2_1 hadra_xor2_2 hadra_tap_1}]]
    lmap cell [hadra::liberty::children $library cell] {
        list [lindex [dict get $cell names] 0] [hadra::liberty::attribute $cell cell_footprint]
    }
} -cleanup {
    file delete -force $folder
} -result {{hadra_xor2_1 hadra_xor2} {hadra_xor2_2 hadra_xor2} {hadra_tap_1 hadra_tap}}

test liberty-5.4 {the writer refuses a cell without a drive suffix} -setup {
    set folder [scratch liberty-no-drive]
} -body {
    bare_library $folder {hadra_xor2_1 hadra_xor2}
} -cleanup {
    file delete -force $folder
} -returnCodes error -result {liberty: cell name 'hadra_xor2' has no drive suffix, so it has no footprint}

test liberty-5.5 {both committed libraries give hadra_xor2_1 and hadra_xor2_2 the footprint hadra_xor2} -body {
    lmap name {hadra__tt_025C_0v50 hadra__ss_n40C_0v50} {
        set library [hadra::liberty::read [file join $root lib $name.lib]]
        lmap cell {hadra_xor2_1 hadra_xor2_2} {
            hadra::liberty::attribute [hadra::liberty::child $library cell $cell] cell_footprint
        }
    }
} -result {{hadra_xor2 hadra_xor2} {hadra_xor2 hadra_xor2}}

cleanupTests
