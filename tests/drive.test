# Drive bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root benches drive.tcl]
source [file join $root char corner.tcl]
set cases [file join $root tests cases]
cd $root
set xor2_model [hadra::function::read_model [file join $root cells hadra_xor2_1 hadra_xor2_1.v]]
set xor2_arcs [hadra::function::arcs $xor2_model]

# read_measures and measure
test drive-1.1 {a plain value is read} -body {
    drive::read_measures "d0_rise_0           =  2.011168e-07 targ=  2.000243e-03 trig=  2.000041e-03"
} -result {d0_rise_0 2.011168e-07}

test drive-1.2 {a garbled value leaves its name missing} -body {
    set values [drive::read_measures "d0_rise_0 = 1.6e-0x7"]
    list [dict exists $values d0_rise_0] [catch {drive::measure $values d0_rise_0} message] $message
} -result {0 1 {drive: measure d0_rise_0 is missing from the ngspice output}}

test drive-1.3 {a value printed as nan or inf leaves its name missing} -body {
    lmap value {nan inf -inf} {
        dict exists [drive::read_measures "d0_rise_0 = $value"] d0_rise_0
    }
} -result {0 0 0}

test drive-1.4 {failed measures leave their names missing} -body {
    set channel [open [file join $cases drive_failed_measures.txt] r]
    set values [drive::read_measures [read $channel]]
    close $channel
    list [dict keys $values] [catch {drive::measure $values d0_fall_0} message] $message
} -result {d0_rise_0 1 {drive: measure d0_fall_0 is missing from the ngspice output}}

test drive-1.5 {an empty output fails in figures} -body {
    drive::figures [drive::read_measures ""] $xor2_arcs
} -returnCodes error -result {drive: measure d0_rise_0 is missing from the ngspice output}

# figures
set two_arcs {{A X {B 0} positive} {B X {A 0} positive}}

# Build the delays of two arcs from {4 fF 16 fF} pairs in ns
proc delay_values {rise0 fall0 rise1 fall1} {
    set values [dict create]
    foreach k {0 1} {
        foreach edge {rise fall} {
            lassign [set $edge$k] small large
            dict set values d${k}_${edge}_0 [expr {$small * 1e-9}]
            dict set values d${k}_${edge}_1 [expr {$large * 1e-9}]
        }
    }
    return $values
}

# Round figures for comparison
proc rounded {figures} {
    dict map {name value} $figures {format %.3f $value}
}

test drive-2.1 {the worst arc is taken when arc 0 is slower} -body {
    rounded [drive::figures [delay_values {300 372} {310 370} {200 248} {210 246}] $two_arcs]
} -result {delay_ns 310.000 slope_rise_ns_per_ff 6.000 slope_fall_ns_per_ff 5.000}

test drive-2.2 {the worst arc is taken when arc 1 is slower} -body {
    rounded [drive::figures [delay_values {200 248} {210 246} {300 372} {310 370}] $two_arcs]
} -result {delay_ns 310.000 slope_rise_ns_per_ff 6.000 slope_fall_ns_per_ff 5.000}

test drive-2.3 {a slow fall changes only slope_fall} -body {
    list \
        [rounded [drive::figures [delay_values {200 248} {210 246} {200 248} {210 246}] $two_arcs]] \
        [rounded [drive::figures [delay_values {200 248} {210 246} {200 248} {210 282}] $two_arcs]]
} -result {{delay_ns 210.000 slope_rise_ns_per_ff 4.000 slope_fall_ns_per_ff 3.000}\
    {delay_ns 210.000 slope_rise_ns_per_ff 4.000 slope_fall_ns_per_ff 6.000}}

test drive-2.4 {a slow rise changes only slope_rise} -body {
    rounded [drive::figures [delay_values {200 296} {210 246} {200 248} {210 246}] $two_arcs]
} -result {delay_ns 210.000 slope_rise_ns_per_ff 8.000 slope_fall_ns_per_ff 3.000}

test drive-2.5 {a zero delay is refused} -body {
    drive::figures [delay_values {0 248} {210 246} {200 248} {210 246}] $two_arcs
} -returnCodes error -result {drive: arc A to X with B=0 has a rise delay that is not positive}

test drive-2.6 {a negative delay is refused} -body {
    drive::figures [delay_values {200 248} {210 246} {200 248} {210 -20}] $two_arcs
} -returnCodes error -result {drive: arc B to X with A=0 has a fall delay that is not positive}

test drive-2.7 {equal rise delays at 4 and 16 fF are refused} -body {
    drive::figures [delay_values {200 248} {210 246} {230 230} {210 246}] $two_arcs
} -returnCodes error -result {drive: arc B to X with A=0 has a rise slope of 0 ns/fF, not above zero}

test drive-2.8 {equal fall delays at 4 and 16 fF are refused} -body {
    drive::figures [delay_values {200 248} {230 230} {200 248} {210 246}] $two_arcs
} -returnCodes error -result {drive: arc A to X with B=0 has a fall slope of 0 ns/fF, not above zero}

test drive-2.9 {a rise delay lower at 16 fF than at 4 fF is refused} -body {
    drive::figures [delay_values {248 200} {210 246} {200 248} {210 246}] $two_arcs
} -returnCodes error -result {drive: arc A to X with B=0 has a rise slope of -4 ns/fF, not above zero}

test drive-2.10 {a fall delay lower at 16 fF than at 4 fF is refused} -body {
    drive::figures [delay_values {200 248} {210 246} {200 248} {246 210}] $two_arcs
} -returnCodes error -result {drive: arc B to X with A=0 has a fall slope of -3 ns/fF, not above zero}

test drive-2.11 {a slope just above zero on either edge passes} -body {
    list \
        [rounded [drive::figures [delay_values {200 200.012} {210 246} {200 248} {210 246}] $two_arcs]] \
        [rounded [drive::figures [delay_values {200 248} {210 246} {200 248} {210 210.012}] $two_arcs]]
} -result {{delay_ns 210.000 slope_rise_ns_per_ff 4.000 slope_fall_ns_per_ff 3.000}\
    {delay_ns 210.000 slope_rise_ns_per_ff 4.000 slope_fall_ns_per_ff 3.000}}

test drive-2.12 {a zero or negative slope is refused when the other edge is the worse one} -body {
    lmap delays {
        {{200 296} {210 210} {200 248} {210 246}}
        {{200 200} {210 282} {200 248} {210 246}}
        {{200 296} {210 198} {200 248} {210 246}}
        {{200 188} {210 282} {200 248} {210 246}}
    } {
        list [catch {drive::figures [delay_values {*}$delays] $two_arcs} message] $message
    }
} -result {{1 {drive: arc A to X with B=0 has a fall slope of 0 ns/fF, not above zero}}\
    {1 {drive: arc A to X with B=0 has a rise slope of 0 ns/fF, not above zero}}\
    {1 {drive: arc A to X with B=0 has a fall slope of -1 ns/fF, not above zero}}\
    {1 {drive: arc A to X with B=0 has a rise slope of -1 ns/fF, not above zero}}}

# check_settled
set mixed_arcs {{A X {B 0} positive} {A X {B 1} negative}}
set mixed_instances [drive::instances $xor2_model $mixed_arcs]

# Build outputs on their rails for the mixed instances
proc settled_values {} {
    global mixed_instances
    set values [dict create]
    foreach index {0 1} {
        foreach instance $mixed_instances {
            set tag [dict get $instance tag]
            dict set values v${tag}_0_before_$index [expr {0.5 * [dict get $instance before X]}]
            dict set values v${tag}_0_end_$index [expr {0.5 * [dict get $instance after X]}]
        }
    }
    return $values
}

test drive-3.1 {outputs on their rails pass} -body {
    drive::check_settled [settled_values] $mixed_instances 0.5
} -result {}

test drive-3.2 {0.049 V above the low rail before a rise passes on a positive arc} -body {
    drive::check_settled [dict replace [settled_values] v0_rise_0_before_0 0.049] $mixed_instances 0.5
} -result {}

test drive-3.3 {0.051 V above the low rail before a rise fails on a positive arc} -body {
    drive::check_settled [dict replace [settled_values] v0_rise_0_before_0 0.051] $mixed_instances 0.5
} -returnCodes error -result {drive: arc A to X with B=0 (rise) has X at 0.051 V before the edge, not within 0.050 V of 0.00 V}

test drive-3.4 {0.049 V below the high rail at the end of a rise passes on a positive arc} -body {
    drive::check_settled [dict replace [settled_values] v0_rise_0_end_1 0.451] $mixed_instances 0.5
} -result {}

test drive-3.5 {0.051 V below the high rail at the end of a rise fails on a positive arc} -body {
    drive::check_settled [dict replace [settled_values] v0_rise_0_end_1 0.449] $mixed_instances 0.5
} -returnCodes error -result {drive: arc A to X with B=0 (rise) has X at 0.449 V at the end of the window, not within 0.050 V of 0.50 V}

test drive-3.6 {0.049 V below the high rail before a fall passes on a negative arc} -body {
    drive::check_settled [dict replace [settled_values] v1_fall_0_before_0 0.451] $mixed_instances 0.5
} -result {}

test drive-3.7 {0.051 V below the high rail before a fall fails on a negative arc} -body {
    drive::check_settled [dict replace [settled_values] v1_fall_0_before_0 0.449] $mixed_instances 0.5
} -returnCodes error -result {drive: arc A to X with B=1 (fall) has X at 0.449 V before the edge, not within 0.050 V of 0.50 V}

test drive-3.8 {0.049 V above the low rail at the end of a fall passes on a negative arc} -body {
    drive::check_settled [dict replace [settled_values] v1_fall_0_end_1 0.049] $mixed_instances 0.5
} -result {}

test drive-3.9 {0.051 V above the low rail at the end of a fall fails on a negative arc} -body {
    drive::check_settled [dict replace [settled_values] v1_fall_0_end_1 0.051] $mixed_instances 0.5
} -returnCodes error -result {drive: arc A to X with B=1 (fall) has X at 0.051 V at the end of the window, not within 0.050 V of 0.00 V}

test drive-3.10 {a missing output level fails} -body {
    drive::check_settled [dict remove [settled_values] v1_rise_0_end_1] $mixed_instances 0.5
} -returnCodes error -result {drive: measure v1_rise_0_end_1 is missing from the ngspice output}

test drive-3.11 {an unloaded output off its rail fails} -body {
    set model [hadra::function::read_model [file join $cases drive_two_outputs.v]]
    set instances [lrange [drive::instances $model [hadra::function::arcs $model]] 0 0]
    set values [dict create]
    foreach index {0 1} {
        dict set values v0_rise_0_before_$index 0.0
        dict set values v0_rise_0_end_$index 0.5
        dict set values v0_rise_1_before_$index 0.0
        dict set values v0_rise_1_end_$index 0.0
    }
    list [drive::check_settled $values $instances 0.5] \
        [catch {drive::check_settled [dict replace $values v0_rise_1_end_0 0.051] $instances 0.5} message] \
        $message
} -result {{} 1 {drive: arc A to R with B=0 (rise) has Q at 0.051 V at the end of the window, not within 0.050 V of 0.00 V}}

# ports, model and main
test drive-4.1 {the ports of a cell are read} -body {
    drive::ports [file join $cases drive_no_xor2_2.spice] hadra_xor2_1
} -result {A B VGND VNB VPB VPWR X}

test drive-4.2 {a missing netlist is refused} -body {
    drive::ports [file join $cases missing.spice] hadra_xor2_2
} -returnCodes error -match glob -result {drive: cannot read netlist */missing.spice}

test drive-4.3 {a netlist without the cell is refused} -body {
    drive::ports [file join $cases drive_no_xor2_2.spice] hadra_xor2_2
} -returnCodes error -match glob -result {drive: netlist */drive_no_xor2_2.spice has no subckt hadra_xor2_2}

set bench_environment {
    SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cell.spice SIGNOFF_DIR=run
    SIGNOFF_VDD=0.5 SIGNOFF_CORNER=tt
}

test drive-4.5 {main refuses to run without each SIGNOFF_ variable} -body {
    lmap setting $bench_environment {
        set others [lsearch -all -inline -exact -not $bench_environment $setting]
        set result [run env -i PATH=$env(PATH) {*}$others \
            [info nameofexecutable] benches/drive.tcl hadra_xor2_2]
        list [dict get $result code] [string trim [dict get $result stderr]]
    }
} -result {{1 {drive: SIGNOFF_HEADER is not set; run the bench through signoff}}\
    {1 {drive: SIGNOFF_NETLIST is not set; run the bench through signoff}}\
    {1 {drive: SIGNOFF_DIR is not set; run the bench through signoff}}\
    {1 {drive: SIGNOFF_VDD is not set; run the bench through signoff}}\
    {1 {drive: SIGNOFF_CORNER is not set; run the bench through signoff}}}

test drive-4.6 {main refuses to run without a cell} -body {
    set result [run env -i PATH=$env(PATH) {*}$bench_environment \
        [info nameofexecutable] benches/drive.tcl]
    list [dict get $result code] [string trim [dict get $result stderr]]
} -result {1 {drive: usage: tclsh benches/drive.tcl CELL}}

test drive-4.4 {main refuses a cell without a model or without arcs} -body {
    lmap cell {hadra_nand2_1 hadra_tap_1} {
        set result [run env -i PATH=$env(PATH) {*}$bench_environment \
            [info nameofexecutable] benches/drive.tcl $cell]
        list [dict get $result code] [string trim [dict get $result stderr]]
    }
} -match glob -result {{1 {*cells/hadra_nand2_1/hadra_nand2_1.v not found}}\
    {1 {drive: the model of hadra_tap_1 has no arcs}}}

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

# Run simulate on the XOR2 arcs against whatever ngspice is first on PATH
proc simulate_fake {folder} {
    global xor2_model xor2_arcs
    set ports {A B VGND VNB VPB VPWR X}
    list [catch {drive::simulate $folder $xor2_model $ports [drive::instances $xor2_model $xor2_arcs] \
        0.5 1000 header.spice netlist.spice options.spice} message] $message
}

set path $env(PATH)
set measures_line {d0_rise_0 = 2.011168e-07 targ= 2.000243e-03 trig= 2.000041e-03}

test drive-4.7 {an ngspice stopped by a signal fails the run} -setup {
    set folder [scratch drive-killed]
    fake_ngspice $folder "echo 'No. of Data Rows : 10'\nkill -TERM \$\$"
} -body {
    simulate_fake $folder
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -match glob -result {1 {drive: ngspice was stopped by SIGTERM on *}}

test drive-4.8 {an ngspice that prints its data rows and exits 1 fails the run} -setup {
    set folder [scratch drive-exit]
    fake_ngspice $folder "echo 'No. of Data Rows : 10'\necho '$measures_line'\nexit 1"
} -body {
    simulate_fake $folder
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -match glob -result {1 {drive: ngspice exited with status 1 on *drive_1000.sp: No. of Data Rows : 10*}}

test drive-4.9 {an Error line fails the run although ngspice exits 0} -setup {
    set folder [scratch drive-error]
    fake_ngspice $folder "echo 'No. of Data Rows : 10'\necho '$measures_line'\necho 'Error: RHS \"v(nonexist)\" invalid'\nexit 0"
} -body {
    simulate_fake $folder
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -match glob -result {1 {drive: ngspice reported an error on *drive_1000.sp: Error: RHS "v(nonexist)" invalid}}

test drive-4.10 {a measure out of its interval fails the run although ngspice exits 0} -setup {
    set folder [scratch drive-interval]
    fake_ngspice $folder "echo 'No. of Data Rows : 10'\ncat [file join $cases drive_failed_measures.txt]\nexit 0"
} -body {
    simulate_fake $folder
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -match glob -result {1 {drive: ngspice reported an error on *drive_1000.sp: Error: measure  d0_fall_0  trig(TRIG) : out of interval}}

test drive-4.11 {a clean run returns its measures and keeps its log} -setup {
    set folder [scratch drive-clean]
    fake_ngspice $folder "echo 'No. of Data Rows : 10'\necho '$measures_line'\necho 'Note: no errors here'\nexit 0"
} -body {
    list [simulate_fake $folder] [file exists [file join $folder drive_1000.sp.log]]
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {{0 {d0_rise_0 2.011168e-07}} 1}

test drive-4.12 {an unknown command fails the run although ngspice exits 0} -setup {
    set folder [scratch drive-command]
    fake_ngspice $folder "echo 'No. of Data Rows : 10'\necho '$measures_line'\necho 'altreparam: no such command available in ngspice'\nexit 0"
} -body {
    simulate_fake $folder
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -match glob -result {1 {drive: ngspice reported an error on *drive_1000.sp: altreparam: no such command available in ngspice}}

# cross-check against a separate deck
#
# tests/cases/drive_check_xor2_2.sp measures two arcs of hadra_xor2_2 at tt:
# A with B at 0, the worst load slope of both edges, and B with A at 1,
# whose rise into 4 fF is the worst delay.

# Write the tt header that sign-off passes to the bench
proc write_header {path} {
    hadra::corner::header $path tt 25 0.5
}

# Read the named values of name = value lines, each once and a plain number
proc named_values {text names source} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value] && $name in $names} {
            if {[dict exists $values $name]} {
                error "$source gives $name twice"
            }
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$source gives $name as '$value', not a number"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$source gives no $name"
        }
    }
    return $values
}

# Run the deck and the bench and return both sets of figures
proc simulate_both {} {
    global root cases
    set netlist [file join $root build extracted hadra_xor2_2.spice]
    if {![file isfile $netlist]} {
        error "$netlist not found; run make extract"
    }
    set folder [scratch drive]
    file mkdir [file join $folder bench]
    try {
        write_header [file join $folder header.spice]
        file copy [file join $root char options.spice] $netlist \
            [file join $cases drive_check_xor2_2.sp] $folder

        # run the deck
        set deck [run ngspice -b [file join $folder drive_check_xor2_2.sp]]
        if {[dict get $deck code] != 0} {
            error "ngspice failed on the check deck: [string range [dict get $deck stdout] end-400 end]"
        }
        set measures [named_values [dict get $deck stdout] {
            a_rise_4 a_rise_16 a_fall_4 a_fall_16 b_rise_4 b_rise_16 b_fall_4 b_fall_16
        } "the check deck"]

        # run the bench as sign-off does
        set bench [run env SIGNOFF_HEADER=[file join $folder header.spice] \
            SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=[file join $folder bench] \
            SIGNOFF_VDD=0.5 SIGNOFF_CORNER=tt \
            [info nameofexecutable] benches/drive.tcl hadra_xor2_2]
        if {[dict get $bench code] != 0} {
            error "the bench failed: [string trim [dict get $bench stderr]]"
        }
        set figures [named_values [dict get $bench stdout] {
            delay_ns slope_rise_ns_per_ff slope_fall_ns_per_ff
        } "the bench"]
    } finally {
        file delete -force $folder
    }

    # reduce the deck to slopes in ns/fF and delays in ns
    set deck_figures [dict create]
    foreach arc {a b} {
        foreach edge {rise fall} {
            set small [dict get $measures ${arc}_${edge}_4]
            set large [dict get $measures ${arc}_${edge}_16]
            dict set deck_figures ${arc}_slope_$edge [expr {($large - $small) * 1e9 / 12.0}]
            dict set deck_figures ${arc}_delay_$edge [expr {$small * 1e9}]
        }
    }
    return [dict create deck $deck_figures bench $figures]
}

# Return both sets of figures, simulating once for the whole file
proc cross_check {} {
    global cross_checked
    if {![info exists cross_checked]} {
        set cross_checked [list [catch {simulate_both} result] $result]
    }
    lassign $cross_checked code result
    return -code $code $result
}

# Print a bench figure beside its deck figure
proc show {label bench deck} {
    puts [format "    %s: bench %.4g, deck %.4g, %+.2f %%" $label $bench $deck \
        [expr {100.0 * ($bench / $deck - 1)}]]
}

# Check that a bench figure is within 5 % of its deck figure
proc within {bench deck label} {
    show $label $bench $deck
    set off [expr {100.0 * ($bench / $deck - 1)}]
    if {abs($off) > 5} {
        error [format "%s: bench %.4g is %.1f %% off the deck's %.4g" $label $bench $off $deck]
    }
}

# Check that a bench figure is nearer its own edge than the other
proc nearer {bench own other label} {
    show "$label against its own edge" $bench $own
    show "$label against the other edge" $bench $other
    if {abs($bench - $own) >= abs($bench - $other)} {
        error [format "%s: bench %.4g is nearer the other edge's %.4g than its own %.4g" \
            $label $bench $other $own]
    }
}

# Check that a worst-case bench figure is at least a deck figure
#
# The two simulations step time differently, so the bench may come out up
# to 1 % under the deck on the arc that is the worst.
proc at_least {bench deck label} {
    show $label $bench $deck
    if {$bench < 0.99 * $deck} {
        error [format "%s: bench %.4g is under the deck's %.4g" $label $bench $deck]
    }
}

test drive-5.1 {slope_rise is within 5 % of the deck's A arc} -body {
    set both [cross_check]
    within [dict get $both bench slope_rise_ns_per_ff] [dict get $both deck a_slope_rise] slope_rise
} -result {}

test drive-5.2 {slope_fall is within 5 % of the deck's A arc} -body {
    set both [cross_check]
    within [dict get $both bench slope_fall_ns_per_ff] [dict get $both deck a_slope_fall] slope_fall
} -result {}

test drive-5.3 {the slopes are at least the deck's on both arcs} -body {
    set both [cross_check]
    foreach arc {a b} {
        foreach edge {rise fall} {
            at_least [dict get $both bench slope_${edge}_ns_per_ff] \
                [dict get $both deck ${arc}_slope_$edge] "slope_$edge against arc $arc"
        }
    }
} -result {}

test drive-5.4 {the slopes are not exchanged} -body {
    set both [cross_check]
    foreach edge {rise fall} other {fall rise} {
        nearer [dict get $both bench slope_${edge}_ns_per_ff] [dict get $both deck a_slope_$edge] \
            [dict get $both deck a_slope_$other] slope_$edge
    }
} -result {}

test drive-5.5 {delay_ns is within 5 % of the deck's B arc rise into 4 fF} -body {
    set both [cross_check]
    set rise [dict get $both deck b_delay_rise]
    foreach name {a_delay_rise a_delay_fall b_delay_fall} {
        if {[dict get $both deck $name] >= $rise} {
            error [format "the deck's %s of %.4g ns is not under its B arc rise of %.4g ns" \
                $name [dict get $both deck $name] $rise]
        }
    }
    within [dict get $both bench delay_ns] $rise delay_ns
} -result {}

test drive-5.6 {delay_ns is nearer the deck's rise than its fall} -body {
    set both [cross_check]
    nearer [dict get $both bench delay_ns] [dict get $both deck b_delay_rise] \
        [dict get $both deck b_delay_fall] delay_ns
} -result {}

test drive-5.7 {delay_ns is at least the deck's delays on both arcs} -body {
    set both [cross_check]
    foreach arc {a b} {
        foreach edge {rise fall} {
            at_least [dict get $both bench delay_ns] [dict get $both deck ${arc}_delay_$edge] \
                "delay_ns against the $edge of arc $arc"
        }
    }
} -result {}

# instances and their nodes
set xor2_ports {A B VGND VNB VPB VPWR X}

test drive-6.1 {each arc has a rising and a falling instance from its own start level} -body {
    lmap instance [drive::instances $xor2_model $mixed_arcs] {
        dict with instance {
            list $tag $start $before $after
        }
    }
} -result {{0_rise 0 {X 0} {X 1}} {0_fall 1 {X 1} {X 0}} {1_rise 1 {X 0} {X 1}} {1_fall 0 {X 1} {X 0}}}

test drive-6.2 {an arc that does not switch its output is refused} -body {
    drive::instances $xor2_model {{A X {B 0} negative}}
} -returnCodes error -result {drive: arc A to X with B=0 does not make X rise}

test drive-6.3 {an arc over a pin that is not an input is refused} -body {
    drive::instances $xor2_model {{C X {B 0} positive}}
} -returnCodes error -result {drive: arc C to X with B=0 is not between an input and an output of hadra_xor2_1}

test drive-6.4 {the ports are wired by role} -body {
    lmap instance [drive::instances $xor2_model $xor2_arcs] {
        drive::nodes $xor2_ports $xor2_model $instance
    }
} -result {{in0_rise 0 0 0 vpwr vpwr out0_rise_0} {in0_fall 0 0 0 vpwr vpwr out0_fall_0}\
    {in1_rise vpwr 0 0 vpwr vpwr out1_rise_0} {in1_fall vpwr 0 0 vpwr vpwr out1_fall_0}\
    {0 in2_rise 0 0 vpwr vpwr out2_rise_0} {0 in2_fall 0 0 vpwr vpwr out2_fall_0}\
    {vpwr in3_rise 0 0 vpwr vpwr out3_rise_0} {vpwr in3_fall 0 0 vpwr vpwr out3_fall_0}}

test drive-6.5 {an input outside the support is held low and every output has its own node} -body {
    set model [hadra::function::read_model [file join $cases drive_two_outputs.v]]
    set instance [lindex [drive::instances $model [hadra::function::arcs $model]] 0]
    list [dict get $instance arc] [dict get $instance before] [dict get $instance after] \
        [drive::nodes {A B C Q R VGND VNB VPB VPWR} $model $instance]
} -result {{A R {B 0} positive} {R 0 Q 0} {R 1 Q 0} {in0_rise 0 0 out0_rise_1 out0_rise_0 0 0 vpwr vpwr}}

test drive-6.6 {side inputs of an AND-OR are held at their levels} -body {
    set model [hadra::function::read_model [file join $cases function_lingh.v]]
    set instance [lindex [drive::instances $model [hadra::function::arcs $model]] 5]
    list [dict get $instance arc] [drive::nodes {A1 A2 B1 B2 VGND VNB VPB VPWR H} $model $instance]
} -result {{A1 H {A2 1 B1 1 B2 0} positive} {in2_fall vpwr vpwr 0 0 0 vpwr vpwr out2_fall_0}}

test drive-6.7 {a port with no role is refused} -body {
    drive::nodes {A B VGND VNB VPB VPWR VDDIO X} $xor2_model \
        [lindex [drive::instances $xor2_model $xor2_arcs] 0]
} -returnCodes error -result {drive: port VDDIO of hadra_xor2_1 has no role}

test drive-6.8 {a model pin missing from the netlist is refused} -body {
    drive::nodes {A VGND VNB VPB VPWR X} $xor2_model \
        [lindex [drive::instances $xor2_model $xor2_arcs] 0]
} -returnCodes error -result {drive: the netlist of hadra_xor2_1 has no port B}

test drive-6.9 {a three-input cell gets one instance per arc and output edge} -body {
    set model [hadra::function::read_model [file join $cases function_xor3.v]]
    set folder [scratch drive-deck]
    file mkdir $folder
    set deck [file join $folder xor3.sp]
    drive::deck $deck $model {A B C VGND VNB VPB VPWR X} \
        [drive::instances $model [hadra::function::arcs $model]] 0.5 1000 header.spice netlist.spice options.spice
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^x\d+_(rise|fall) } $text] [regexp -all -line {^meas tran d} $text] \
        [regexp -all -line {^meas tran v} $text]
} -cleanup {
    file delete -force $folder
} -result {24 48 96}

# window rule
test drive-7.1 {a window just under 20 delays is run again in 20 delays} -body {
    drive::next_window 1999.9 100.0
} -result 2000.0

test drive-7.2 {a window of exactly 20 delays fits} -body {
    drive::next_window 2000.0 100.0
} -result {}

test drive-7.3 {a window of exactly 40 delays fits} -body {
    drive::next_window 4000.0 100.0
} -result {}

test drive-7.4 {a window just over 40 delays is run again in 20 delays} -body {
    drive::next_window 4000.1 100.0
} -result 2000.0

test drive-7.5 {a delay that is not a positive number is refused} -body {
    lmap slowest {0 -5 nan inf ""} {
        list [catch {drive::next_window 2000.0 $slowest} message] $message
    }
} -result {{1 {drive: slowest delay '0' is not a positive number}}\
    {1 {drive: slowest delay '-5' is not a positive number}}\
    {1 {drive: slowest delay 'nan' is not a positive number}}\
    {1 {drive: slowest delay 'inf' is not a positive number}}\
    {1 {drive: slowest delay '' is not a positive number}}}

# an AND-OR with side inputs held at a level
test drive-8.1 {every arc of an AND-OR switches from its side levels and settles} -setup {
    set folder [scratch drive-andor]
    file mkdir $folder
    write_header [file join $folder header.spice]
} -body {
    set model [hadra::function::read_model [file join $cases function_lingh.v]]
    dict set model module drive_andor
    set arcs [hadra::function::arcs $model]
    set instances [drive::instances $model $arcs]
    set netlist [file join $cases drive_andor.spice]
    set values [drive::simulate $folder $model [drive::ports $netlist drive_andor] $instances 0.5 20000 \
        [file join $folder header.spice] $netlist [file join $root char options.spice]]
    drive::check_settled $values $instances 0.5
    set figures [drive::figures $values $arcs]
    puts [format "    AND-OR at tt: %d arcs, delay_ns %.4g, slopes %.4g and %.4g ns/fF" [llength $arcs] \
        [dict get $figures delay_ns] [dict get $figures slope_rise_ns_per_ff] [dict get $figures slope_fall_ns_per_ff]]
    list [llength $instances] [expr {[dict get $figures delay_ns] * 20 < 20000}]
} -cleanup {
    file delete -force $folder
} -result {24 1}

cleanupTests
