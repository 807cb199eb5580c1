# Sampler block tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root block checks.tcl]
set cases [file join $root tests cases block]
set results [file join $root build block]
set cells [cell_names $root]
cd $root

# Run one block check in OpenROAD on a database
#
# Reads DB, runs the Tcl in EDIT on it, then the check, and returns PASS
# or FAIL with the check's message. An error in EDIT returns EDIT with its
# message, so that a broken case is never taken for the check's refusal.
# A crash or a missing OpenROAD returns none of these words.
proc check_block {check db {edit ""}} {
    global root cells
    set folder [scratch block-$check]
    file mkdir $folder
    set script [file join $folder check.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $root block checks.tcl]]
    puts $channel [list set db $db]
    puts $channel [list set edit $edit]
    puts $channel [list set check $check]
    puts $channel [list set cells $cells]
    puts $channel {
        set failed [catch {
            set block [hadra::block::load $db]
        } message]
        if {!$failed && [catch {eval $edit} message]} {
            puts "EDIT: $message"
            exit 2
        }
        if {!$failed} {
            set failed [catch {
                if {$check eq "rails"} {
                    hadra::block::rails $block
                } else {
                    hadra::block::$check $block $cells
                }
            } message]
        }
        puts "[expr {$failed ? "FAIL" : "PASS"}]: $message"
        exit $failed
    }
    close $channel
    set result [run openroad -exit -no_init $script]
    file delete -force $folder
    set out [dict get $result stdout]
    set code [dict get $result code]
    if {$code == 0 && [regexp {PASS: (.*)} $out -> message]} {
        return [list PASS [string trim $message]]
    }
    if {$code == 1 && [regexp {FAIL: (.*)} $out -> message]} {
        return [list FAIL [string trim $message]]
    }
    if {$code == 2 && [regexp {EDIT: (.*)} $out -> message]} {
        return [list EDIT [string trim $message]]
    }
    return [list CRASH "exit $code: [string range $out end-400 end][dict get $result stderr]"]
}

# Return the Tcl that runs a PDN case on the floorplan
proc pdn_case {name} {
    global cases
    list source [file join $cases $name.tcl]
}

puts "block: checks on $results"

# rails
test block-1.1 {every rail of the flow's grid is on its net} -body {
    check_block rails [file join $results 2_pdn.odb]
} -result {PASS 9}

test block-1.2 {followpins put VPWR on VGND rails} -body {
    check_block rails [file join $results 1_floorplan.odb] [pdn_case followpins]
} -match glob -result {FAIL {the met1 rail at y = 16.32 um (k = 2) is on VPWR, not VGND*}}

test block-1.3 {rails trimmed at the straps do not span the core} -body {
    check_block rails [file join $results 1_floorplan.odb] [pdn_case trimmed]
} -match glob -result {FAIL {the met1 rail at y = * does not span the core*}}

test block-1.4 {rails 5 nm high are on no rail} -body {
    check_block rails [file join $results 1_floorplan.odb] [pdn_case shifted]
} -match glob -result {FAIL {a met1 wire of * um is on no rail*}}

test block-1.5 {rails 0.47 um wide are refused} -body {
    check_block rails [file join $results 1_floorplan.odb] [pdn_case narrow]
} -match glob -result {FAIL {the met1 rail of * is not 0.48 um wide*}}

test block-1.6 {a floorplan with no grid has no rail} -body {
    check_block rails [file join $results 1_floorplan.odb]
} -match glob -result {FAIL {no met1 rail at y = 10.88 um (k = 0)*}}

test block-1.7 {a missing database fails} -body {
    check_block rails [file join $results nothing.odb]
} -match glob -result {FAIL {no database at *nothing.odb}}

test block-1.8 {an error in a case's own script is no refusal by the check} -body {
    check_block rails [file join $results 1_floorplan.odb] [pdn_case broken]
} -result {EDIT STA-0562}

# masters
test block-2.1 {the final block holds only hadra cells, taps and fill} -body {
    lindex [check_block masters [file join $results 6_final.odb]] 0
} -result PASS

test block-2.2 {every cell has two instances or more} -body {
    set counts [lindex [check_block masters [file join $results 6_final.odb]] 1]
    lmap cell $cells {
        expr {[dict exists $counts $cell] && [dict get $counts $cell] >= 2}
    }
} -result [lrepeat [llength $cells] 1]

test block-2.3 {a kit decap fails} -body {
    check_block masters [file join $results 6_final.odb] {
        odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__decap_3] planted
    }
} -result {FAIL {sky130_fd_sc_hd__decap_3 is not allowed beside hadra cells (instance planted)}}

test block-2.4 {a kit buffer fails} -body {
    check_block masters [file join $results 6_final.odb] {
        odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__buf_1] planted
    }
} -result {FAIL {sky130_fd_sc_hd__buf_1 is not allowed beside hadra cells (instance planted)}}

test block-2.5 {a kit conb_1 passes} -body {
    lindex [check_block masters [file join $results 6_final.odb] {
        odb::dbInst_create $block [[ord::get_db] findMaster sky130_fd_sc_hd__conb_1] planted
    }] 0
} -result PASS

test block-2.6 {a missing database fails} -body {
    check_block masters [file join $results nothing.odb]
} -match glob -result {FAIL {no database at *nothing.odb}}

# junctions
test block-3.1 {every cell abuts a hadra cell, and taps and fill on both edges in both halves} -body {
    set seen [lindex [check_block junctions [file join $results 6_final.odb]] 1]
    lsort -unique [dict values $seen]
} -result {{fill/left/lower fill/left/upper fill/right/lower fill/right/upper hadra tap/left/lower tap/left/upper tap/right/lower tap/right/upper}}

test block-3.2 {a cell with no fill left of its upper half fails} -body {
    check_block junctions [file join $results 6_final.odb] {
        set box [[$block findInst t0] getBBox]
        foreach inst [$block getInsts] {
            set its [$inst getBBox]
            if {[string match *fill* [[$inst getMaster] getName]]
                && [$its xMax] == [$box xMin] && [$its yMax] == [$box yMax]} {
                odb::dbInst_destroy $inst
            }
        }
    }
} -result {FAIL {hadra_tap_1 abuts no kit fill on its left edge in its upper half}}

test block-3.3 {a cell mirrored in x has its edges swapped} -body {
    check_block junctions [file join $results 6_final.odb] {
        set inst [$block findInst t0]
        set before [[$inst getBBox] xMin],[[$inst getBBox] yMin]
        $inst setPlacementStatus PLACED
        $inst setOrient R180
        $inst setLocation {*}[split $before ,]
        if {"[[$inst getBBox] xMin],[[$inst getBBox] yMin]" ne $before} {
            error "t0 moved"
        }
    }
} -result {FAIL {hadra_tap_1 abuts no kit fill on its left edge in its lower half
hadra_tap_1 abuts no kit fill on its left edge in its upper half}}

test block-3.4 {a missing database fails} -body {
    check_block junctions [file join $results nothing.odb]
} -match glob -result {FAIL {no database at *nothing.odb}}

# GDS merge
proc merge {gds {def ""}} {
    global root results cells
    set platform [file join $::env(FLOW_HOME) platforms sky130hd]
    if {$def eq ""} {
        set def [file join $results 6_final.def]
    }
    set lef [list [file join $platform lef sky130_fd_sc_hd.tlef] \
        [file join $platform lef sky130_fd_sc_hd_merged.lef] [file join $root lef hadra_site.lef]]
    foreach cell $cells {
        lappend lef [file join $root build lef $cell.lef]
    }
    set folder [scratch block-gds]
    file mkdir $folder
    set result [run $::env(PYTHON_EXE) [file join $root block gds.py] \
        [file join $platform sky130hd.lyt] $def sampler [file join $folder out.gds] {*}$lef -- {*}$gds]
    file delete -force $folder
    list [dict get $result code] [lindex [split [string trim [dict get $result stdout][dict get $result stderr]] \n] end]
}

proc all_gds {} {
    global root cells
    set gds [list [file join $::env(FLOW_HOME) platforms sky130hd gds sky130_fd_sc_hd.gds]]
    foreach cell $cells {
        lappend gds [file join $root build gds $cell.gds]
    }
    return $gds
}

test block-5.1 {the merge writes every master} -body {
    merge [all_gds]
} -match glob -result {0 {gds: wrote *}}

test block-5.2 {a master with no GDS fails the merge} -body {
    merge [lrange [all_gds] 0 end-1]
} -match glob -result {1 {gds: no GDS for hadra_xor2_2}}

test block-5.3 {a missing DEF fails the merge} -body {
    lindex [merge [all_gds] [file join $results nothing.def]] 0
} -result 1

# sampler function
proc parity {netlist} {
    global root cases
    set folder [scratch block-parity]
    file mkdir $folder
    set models [glob [file join $root cells * *.v]]
    set result [run iverilog -o [file join $folder tb.vvp] [file join $cases sampler_tb.v] $netlist {*}$models]
    if {[dict get $result code] == 0} {
        set result [run vvp -n [file join $folder tb.vvp]]
    }
    file delete -force $folder
    if {[dict get $result code] != 0} {
        return "exit [dict get $result code]: [dict get $result stderr]"
    }
    lindex [regexp -inline {sampler_tb: \d+ vectors, \d+ wrong} [dict get $result stdout]] 0
}

test block-6.1 {the sampler gives the parity, h, q and r of every input vector} -body {
    parity [file join $root rtl sampler.v]
} -result {sampler_tb: 65536 vectors, 0 wrong}

# Run the testbench on a copy of the sampler with texts replaced
#
# map holds pairs of a text and its replacement. Returns how many of the
# texts occur exactly once in the netlist, so that a stale or loose
# pattern is never taken for a wiring the testbench passes, and the
# testbench's count.
proc rewired {name map} {
    global root
    set channel [open [file join $root rtl sampler.v] r]
    set text [read $channel]
    close $channel
    set once 0
    foreach {from to} $map {
        if {[llength [regexp -all -inline -indices ***=$from $text]] == 1} {
            incr once
        }
    }
    set folder [scratch $name]
    file mkdir $folder
    set path [file join $folder sampler.v]
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
    set result [list $once [parity $path]]
    file delete -force $folder
    return $result
}

test block-6.2 {a sampler with one input wired twice is told apart} -body {
    rewired block-wrong {{.B(a[15])} {.B(a[14])}}
} -result {1 {sampler_tb: 65536 vectors, 32768 wrong}}

test block-6.4 {a sampler with A2 and B1 of one hypq swapped is told apart} -body {
    rewired block-swapped {{k0 (.Q(q[0]), .A2(a[1]),  .B2(a[0]),  .A1(a[3]),  .B1(a[2]))}
        {k0 (.Q(q[0]), .A2(a[2]),  .B2(a[0]),  .A1(a[3]),  .B1(a[1]))}}
} -result {1 {sampler_tb: 65536 vectors, 16384 wrong}}

test block-6.5 {a sampler with RMID and QFLEX of one r3 swapped is told apart} -body {
    rewired block-swapped-r3 {{r0 (.R(r[0]), .RTOP(h[3]), .RMID(h[2]), .QFLEX(q[2]), .RBOT(h[1]))}
        {r0 (.R(r[0]), .RTOP(h[3]), .RMID(q[2]), .QFLEX(h[2]), .RBOT(h[1]))}}
} -result {1 {sampler_tb: 65536 vectors, 7776 wrong}}

test block-6.6 {a sampler with RTOP and RFLEX of one rq3 swapped is told apart} -body {
    rewired block-swapped-rq3 {{.RTOP(first[0]), .RMID(first[1]),} {.RTOP(first[6]), .RMID(first[1]),}
        {.RFLEX(first[6]), .QBOT(first[7])} {.RFLEX(first[0]), .QBOT(first[7])}}
} -result {2 {sampler_tb: 65536 vectors, 14848 wrong}}

test block-6.3 {a missing netlist fails} -body {
    string match "exit *" [parity [file join $cases nothing.v]]
} -result 1

# interval cover
test block-4.1 {touching intervals cover} -body {
    hadra::block::covers {{0 10} {10 20}} 0 20
} -result 1

test block-4.2 {a 1 nm gap does not cover, in either order} -body {
    list [hadra::block::covers {{0 10} {11 20}} 0 20] [hadra::block::covers {{11 20} {0 10}} 0 20]
} -result {0 0}

test block-4.3 {a cover 1 nm short of either end fails} -body {
    list [hadra::block::covers {{1 20}} 0 20] [hadra::block::covers {{0 19}} 0 20]
} -result {0 0}

# step logs
proc warnings {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lsearch -all -inline -regexp $lines {^\[WARNING }
}

# The detailed router warns DRT-0349 for each LEF58_ENCLOSURE rule of the
# platform's technology LEF, which it cannot read; that file is the kit's.
test block-7.1 {no step of the block warns but on the platform's technology LEF} -body {
    set found {}
    foreach step {floorplan pdn place route} {
        foreach line [warnings [file join $results $step.log]] {
            if {![string match {\[WARNING DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS *} $line]} {
                lappend found "$step: $line"
            }
        }
    }
    set found
} -result {}

test block-7.2 {a warning in a log is found} -body {
    warnings [file join $cases warned.txt]
} -result {{[WARNING ORD-2011] LEF master hadra_lingh_1 has no liberty cell.}}

test block-7.3 {a missing log fails} -body {
    warnings [file join $results nothing.log]
} -returnCodes error -match glob -result {no log at */nothing.log}

cleanupTests
