# Full-rail tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root benches skew.tcl]
set cases [file join $root tests cases]
cd $root

# Build one row of a judgement
proc row {want level {temp 25}} {
    dict create process fs temp $temp cell hadra_xor2_1 levels {A 1 B 1} output X want $want level $level
}

# judge
test skew-1.1 {0.049 V above the low rail holds} -body {
    dict get [skew::judge [list [row 0 0.049]] 0.5] misses
} -result {}

test skew-1.2 {0.051 V above the low rail does not hold} -body {
    dict get [skew::judge [list [row 0 0.051]] 0.5] misses
} -result {{hadra_xor2_1 with A=1 B=1 holds X at 0.051 V at fs, 25 C, not within 0.050 V of 0.00 V}}

test skew-1.3 {0.049 V below the high rail holds} -body {
    dict get [skew::judge [list [row 1 0.451]] 0.5] misses
} -result {}

test skew-1.4 {0.051 V below the high rail does not hold} -body {
    dict get [skew::judge [list [row 1 0.449]] 0.5] misses
} -result {{hadra_xor2_1 with A=1 B=1 holds X at 0.449 V at fs, 25 C, not within 0.050 V of 0.50 V}}

test skew-1.5 {the worst distance is found in either order} -body {
    lmap rows [list [list [row 0 0.002 -40] [row 1 0.47 100]] [list [row 1 0.47 100] [row 0 0.002 -40]]] {
        skew::worst_text [skew::judge $rows 0.5]
    }
} -result {{30.00 mV from the rail (hadra_xor2_1 with A=1 B=1, X at 100 C)}\
    {30.00 mV from the rail (hadra_xor2_1 with A=1 B=1, X at 100 C)}}

test skew-1.6 {no rows fail} -body {
    skew::judge {} 0.5
} -returnCodes error -result {skew: no levels to judge}

# read_levels
test skew-2.1 {printed levels are read} -body {
    skew::read_levels "Doing analysis at TEMP = 25.000000\nl0_0_0 = 6.149884e-05\nl0_1_0 = 5.000000e-01" \
        {l0_0_0 l0_1_0} test
} -result {l0_0_0 6.149884e-05 l0_1_0 5.000000e-01}

test skew-2.2 {a missing level fails} -body {
    skew::read_levels "l0_0_0 = 6.149884e-05" {l0_0_0 l0_1_0} test
} -returnCodes error -result {skew: test prints no l0_1_0}

test skew-2.3 {a garbled level fails} -body {
    skew::read_levels "l0_0_0 = 6.149884e-05\nl0_1_0 = 5.0000x0e-01" {l0_0_0 l0_1_0} test
} -returnCodes error -result {skew: test prints l0_1_0 as '5.0000x0e-01', not a number}

test skew-2.4 {a level printed as nan fails} -body {
    skew::read_levels "l0_0_0 = nan\nl0_1_0 = 5.000000e-01" {l0_0_0 l0_1_0} test
} -returnCodes error -result {skew: test prints l0_0_0 as 'nan', not a number}

test skew-2.5 {a level printed twice fails} -body {
    skew::read_levels "l0_0_0 = 0.1\nl0_0_0 = 0.2" {l0_0_0} test
} -returnCodes error -result {skew: test prints l0_0_0 twice}

# measure
set planted [dict create cell skew_lvt_inv \
    model [hadra::function::read_model [file join $cases skew_lvt_inv.v]] \
    netlist [file join $cases skew_lvt_inv.spice]]

test skew-3.1 {a missing netlist fails} -setup {
    set folder [scratch skew-missing]
} -body {
    skew::measure $folder fs [list [dict replace $planted netlist [file join $cases missing.spice]]]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {skew: cannot read netlist */missing.spice}

test skew-3.2 {no cells fail} -body {
    skew::measure [scratch skew-none] fs {}
} -returnCodes error -result {skew: no cells to measure}

# Put a fake ngspice running the given shell lines first on PATH
proc fake_ngspice {folder lines} {
    global env
    file mkdir $folder
    set fake [file join $folder ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\n$lines"
    close $channel
    file attributes $fake -permissions 0755
    set env(PATH) $folder:$env(PATH)
}

set path $env(PATH)

test skew-3.3 {an Error line from ngspice fails} -setup {
    set folder [scratch skew-error]
    fake_ngspice [file join $folder bin] "echo 'l0_0_0 = 0.5'\necho 'Error: no such vector o0_0'\nexit 0"
} -body {
    skew::measure $folder fs [list $planted] {25}
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {skew: ngspice reported an error on *skew_fs.sp: Error: no such vector o0_0}

test skew-3.4 {a level missing from the ngspice output fails} -setup {
    set folder [scratch skew-absent]
    fake_ngspice [file join $folder bin] "echo 'l0_0_0 = 0.5'\nexit 0"
} -body {
    skew::measure $folder fs [list $planted] {25}
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {skew: ngspice on *skew_fs.sp prints no l0_1_0}

test skew-3.5 {a garbled level in the ngspice output fails} -setup {
    set folder [scratch skew-garbled]
    fake_ngspice [file join $folder bin] "echo 'l0_0_0 = 0.5'\necho 'l0_1_0 = 4.9e-0.3'\nexit 0"
} -body {
    skew::measure $folder fs [list $planted] {25}
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {skew: ngspice on *skew_fs.sp prints l0_1_0 as '4.9e-0.3', not a number}

test skew-3.7 {an operating point that ngspice takes from a transient fails} -setup {
    set folder [scratch skew-transient-op]
    fake_ngspice [file join $folder bin] "echo 'Warning: source stepping failed'\necho 'Note: Transient op started'\necho 'Note: Transient op finished successfully'\necho 'l0_0_0 = 0.5'\necho 'l0_1_0 = 0.184'\nexit 0"
} -body {
    skew::measure $folder sf [list $planted] {-40}
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {skew: ngspice found no operating point on *skew_sf.sp by Newton, gmin or source stepping}

test skew-3.10 {a run that ngspice solves with SPARSE fails} -setup {
    set folder [scratch skew-sparse]
    fake_ngspice [file join $folder bin] "echo 'Using SPARSE 1.3 as Direct Linear Solver'\necho 'l0_0_0 = 0.5'\necho 'l0_1_0 = 0.0'\nexit 0"
} -body {
    skew::measure $folder fs [list $planted] {25}
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {skew: ngspice solved *skew_fs.sp with SPARSE 1.3, not KLU}

test skew-3.8 {a warning on the error stream does not split a printed level} -setup {
    set folder [scratch skew-split-level]
    fake_ngspice [file join $folder bin] "echo 'l0_0_0 = 0.5'\nprintf 'l0_1_0 = 4.999998'\necho 'Warning: A2 = 1.06629 is larger than 1.' >&2\necho 'e-01'\nexit 0"
} -body {
    lmap row [skew::measure $folder fs [list $planted] {25}] {dict get $row level}
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {0.5 4.999998e-01}

test skew-3.9 {one instance whose sources are altered gives the levels of one instance a vector} -setup {
    set folder [scratch skew-shared]
    set saved $skew::most_instances
} -body {
    set levels {}
    foreach most [list $saved 1] {
        set skew::most_instances $most
        set rows [skew::measure [file join $folder $most] fs [list $planted] {-40 100}]
        lappend levels [lmap row $rows {format %.6f [dict get $row level]}]
    }
    set decks [glob -directory [file join $folder 1] skew_*.sp]
    set channel [open [lindex $decks 0] r]
    set deck [read $channel]
    close $channel
    puts "    one instance a vector: [lindex $levels 0]; shared: [lindex $levels 1]"
    list [expr {[lindex $levels 0] eq [lindex $levels 1]}] [llength [lindex $levels 0]] \
        [regexp -all -line {^alter } $deck]
} -cleanup {
    set skew::most_instances $saved
    file delete -force $folder
} -result {1 4 4}

test skew-3.6 {a pfet_01v8_lvt inverter does not hold its low output at fs} -setup {
    set folder [scratch skew-planted]
} -body {
    dict get [skew::judge [skew::measure $folder fs [list $planted]] 0.5] misses
} -cleanup {
    file delete -force $folder
} -result {{skew_lvt_inv with A=1 holds Y at 0.494 V at fs, -40 C, not within 0.050 V of 0.00 V}\
    {skew_lvt_inv with A=1 holds Y at 0.493 V at fs, 25 C, not within 0.050 V of 0.00 V}\
    {skew_lvt_inv with A=1 holds Y at 0.488 V at fs, 100 C, not within 0.050 V of 0.00 V}}

# library cells at ff, sf and fs
set library [skew::cells $root [cell_names $root]]
set started [clock milliseconds]

test skew-4.1 {the logic cells are found and the tap is left out} -body {
    lmap entry $library {dict get $entry cell}
} -result {hadra_hypq_1 hadra_lingh_1 hadra_r3_1 hadra_rq3_1 hadra_xor2_1 hadra_xor2_2}

# Measure the library at one corner
#
# Keeps the rows of the corner in corners, or the error that its
# measurement raised, so that every cell test of a corner that could not
# be measured fails with that error.
set corners [dict create]
proc measure_corner {process} {
    global library corners
    set folder [scratch skew-$process]
    set start [clock milliseconds]
    try {
        set rows [skew::measure $folder $process $library]
        set judgement [skew::judge $rows $skew::vdd]
    } on error message {
        puts "    skew $process: $message"
        dict set corners $process [dict create error $message]
        return
    } finally {
        file delete -force $folder
    }
    puts [format "    skew %s: worst %s, %.1f s" $process [skew::worst_text $judgement] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    dict set corners $process [dict create rows $rows]
}

# Return the misses of one cell at a measured corner
proc cell_misses {process cell} {
    global corners
    set corner [dict get $corners $process]
    if {[dict exists $corner error]} {
        error [dict get $corner error]
    }
    set rows [lmap row [dict get $corner rows] {
        if {[dict get $row cell] ne $cell} continue
        set row
    }]
    if {![llength $rows]} {
        error "skew: no levels of $cell at $process"
    }
    return [dict get [skew::judge $rows $skew::vdd] misses]
}

# test each cell at each corner, from one ngspice process per corner
foreach {number process} {4.2 ff 4.3 sf 4.4 fs} {
    measure_corner $process
    foreach entry $library {
        set cell [dict get $entry cell]
        test skew-$number.$cell "$cell holds full rail at $process" \
            -body [list cell_misses $process $cell] -result {}
    }
}

puts [format "    skew: three corners in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

cleanupTests
