# Supply bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root benches supply.tcl]
set cases [file join $root tests cases]
cd $root
set xor2_model [hadra::function::read_model [file join $root cells hadra_xor2_1 hadra_xor2_1.v]]
set xor2_ports {A B VGND VNB VPB VPWR X}

# Write vectors as strings of levels
proc levels {vectors} {
    lmap vector $vectors {join [dict values $vector] ""}
}

# Gray-code order
test supply-1.1 {two inputs walk in Gray-code order} -body {
    levels [supply::gray_vectors {A B}]
} -result {00 01 11 10}

test supply-1.2 {three inputs walk in Gray-code order} -body {
    levels [supply::gray_vectors {A B C}]
} -result {000 001 011 010 110 111 101 100}

test supply-1.3 {the walk ends back at the first vector} -body {
    list [levels [supply::walk_vectors {A B}]] [dict keys [lindex [supply::walk_vectors {A B}] 0]]
} -result {{00 01 11 10 00} {A B}}

test supply-1.4 {each step of a three-input walk changes one input, the last step too} -body {
    set vectors [supply::walk_vectors {A B C}]
    set changes {}
    for {set k 1} {$k < [llength $vectors]} {incr k} {
        set count 0
        foreach name {A B C} {
            incr count [expr {[dict get [lindex $vectors $k] $name] != [dict get [lindex $vectors $k-1] $name]}]
        }
        lappend changes $count
    }
    list [llength $vectors] [lsort -unique $changes] [llength [lsort -unique [levels $vectors]]]
} -result {9 1 8}

test supply-1.5 {a cell without inputs is refused} -body {
    supply::gray_vectors {}
} -returnCodes error -result {supply: no inputs to walk}

# settle judge
test supply-2.1 {0.0499 V is inside the band of the low rail at 0.5 V} -body {
    supply::off_rail {X 0} {X 0.0499} 0.5
} -result {}

test supply-2.2 {0.0501 V is outside the band of the low rail at 0.5 V} -body {
    supply::off_rail {X 0} {X 0.0501} 0.5
} -result {X at 0.0501 V, not within 0.0500 V of 0.000 V}

test supply-2.3 {-0.0501 V is outside the band of the low rail at 0.5 V} -body {
    supply::off_rail {X 0} {X -0.0501} 0.5
} -result {X at -0.0501 V, not within 0.0500 V of 0.000 V}

test supply-2.4 {0.4501 V is inside the band of the high rail at 0.5 V} -body {
    supply::off_rail {X 1} {X 0.4501} 0.5
} -result {}

test supply-2.5 {0.4499 V is outside the band of the high rail at 0.5 V} -body {
    supply::off_rail {X 1} {X 0.4499} 0.5
} -result {X at 0.4499 V, not within 0.0500 V of 0.500 V}

test supply-2.6 {0.5501 V is outside the band of the high rail at 0.5 V} -body {
    supply::off_rail {X 1} {X 0.5501} 0.5
} -result {X at 0.5501 V, not within 0.0500 V of 0.500 V}

test supply-2.7 {the band follows a reduced supply of 0.3 V at both rails} -body {
    list [supply::off_rail {X 0} {X 0.0299} 0.3] [supply::off_rail {X 0} {X 0.0301} 0.3] \
        [supply::off_rail {X 1} {X 0.2701} 0.3] [supply::off_rail {X 1} {X 0.2699} 0.3]
} -result {{} {X at 0.0301 V, not within 0.0300 V of 0.000 V}\
    {} {X at 0.2699 V, not within 0.0300 V of 0.300 V}}

test supply-2.8 {every output off its rail is named} -body {
    supply::off_rail {Q 1 R 0} {Q 0.2 R 0.3} 0.5
} -result {Q at 0.2000 V, not within 0.0500 V of 0.500 V, R at 0.3000 V, not within 0.0500 V of 0.000 V}

test supply-2.9 {an output without a voltage fails} -body {
    supply::off_rail {Q 1 R 0} {Q 0.5} 0.5
} -returnCodes error -result {supply: no voltage for output R}

# bisection
#
# Each stand-in passes from a threshold in mV up and records its calls.

# Pass at and above a threshold in mV
proc passes_from {threshold volts} {
    global calls
    lappend calls [format %.2f $volts]
    return [expr {round($volts * 1000) >= $threshold}]
}

test supply-3.1 {the boundary in the middle is found} -body {
    set calls {}
    list [supply::bisect {passes_from 300}] $calls
} -result {0.3 {0.50 0.29 0.39 0.34 0.31 0.30}}

test supply-3.2 {a boundary just above a failing point is found} -body {
    set calls {}
    list [supply::bisect {passes_from 350}] $calls
} -result {0.35 {0.50 0.29 0.39 0.34 0.36 0.35}}

test supply-3.3 {a walk that passes at 0.10 V gives 0.10 V} -body {
    set calls {}
    list [supply::bisect {passes_from 0}] $calls
} -result {0.1 {0.50 0.29 0.19 0.14 0.11 0.10}}

test supply-3.4 {a walk that fails at 0.10 V and passes at 0.11 V gives 0.11 V} -body {
    set calls {}
    list [supply::bisect {passes_from 110}] [lindex $calls end]
} -result {0.11 0.10}

test supply-3.5 {a walk that passes at 0.50 V alone gives 0.50 V} -body {
    set calls {}
    list [supply::bisect {passes_from 500}] [lindex $calls end]
} -result {0.5 0.49}

test supply-3.6 {a walk that fails at 0.50 V fails the run} -body {
    set calls {}
    supply::bisect {passes_from 510}
} -returnCodes error -result {supply: the walk fails at 0.50 V, so there is no vmin}

# unity-gain points
#
# Points every 0.1 V, so that each gain sits at a midpoint (0.05, 0.15
# and so on) and each crossing of 1 between a gain of 0.5 and 1.5 lies
# halfway between two midpoints.

# Build a curve from its first output and its gains, falling or rising
proc gain_curve {start gains direction} {
    set x 0.0
    set y $start
    set curve [list [list $x $y]]
    foreach gain $gains {
        set x [expr {$x + 0.1}]
        set y [expr {$y + $direction * 0.1 * $gain}]
        lappend curve [list $x $y]
    }
    return $curve
}

# Round the values of a dict to 0.1 mV
proc rounded {values} {
    dict map {name value} $values {format %.4f $value}
}

test supply-4.1 {the points of an inverting curve with one high-gain region} -body {
    rounded [supply::unity_points [gain_curve 0.5 {0.5 0.5 1.5 1.5 0.5} -1]]
} -result {vil 0.2000 vih 0.4000 vol 0.1000 voh 0.4000}

test supply-4.2 {the points of a following curve with one high-gain region} -body {
    rounded [supply::unity_points [gain_curve 0.0 {0.5 0.5 1.5 1.5 0.5} 1]]
} -result {vil 0.2000 vih 0.4000 vol 0.1000 voh 0.4000}

test supply-4.3 {with two high-gain regions, VIL is the lowest rise and VIH the highest fall, in both orders} -body {
    set curve [gain_curve 0.5 {0.5 1.5 0.5 1.5 0.5} -1]
    list [rounded [supply::unity_points $curve]] [rounded [supply::unity_points [lreverse $curve]]]
} -result {{vil 0.1000 vih 0.4000 vol 0.1000 voh 0.4500} {vil 0.1000 vih 0.4000 vol 0.1000 voh 0.4500}}

test supply-4.4 {the steeper region first or second does not change the pick, in both orders} -body {
    lmap gains {{0.5 3.0 0.5 1.5 0.5} {0.5 1.5 0.5 3.0 0.5}} {
        set curve [gain_curve 0.6 $gains -1]
        list [rounded [supply::unity_points $curve]] [rounded [supply::unity_points [lreverse $curve]]]
    }
} -result {{{vil 0.0700 vih 0.4000 vol 0.0500 voh 0.5650} {vil 0.0700 vih 0.4000 vol 0.0500 voh 0.5650}}\
    {{vil 0.1000 vih 0.4300 vol 0.0350 voh 0.5500} {vil 0.1000 vih 0.4300 vol 0.0350 voh 0.5500}}}

test supply-4.5 {points in shuffled order give the same result} -body {
    set curve [gain_curve 0.5 {0.5 0.5 1.5 1.5 0.5} -1]
    rounded [supply::unity_points [list {*}[lrange $curve 3 end] {*}[lrange $curve 0 2]]]
} -result {vil 0.2000 vih 0.4000 vol 0.1000 voh 0.4000}

test supply-4.6 {a curve whose gain stays under 1 fails} -body {
    supply::unity_points [gain_curve 0.5 {0.5 0.9 0.99 0.9 0.5} -1]
} -returnCodes error -result {supply: the transfer curve never reaches a gain of 1}

test supply-4.7 {a curve that starts at a gain of 1 or more fails} -body {
    supply::unity_points [gain_curve 0.5 {1.5 0.5 0.5 0.5 0.5} -1]
} -returnCodes error -result {supply: the transfer curve starts at a gain of 1 or more}

test supply-4.8 {a curve that ends at a gain of 1 or more fails} -body {
    supply::unity_points [gain_curve 0.5 {0.5 0.5 0.5 0.5 1.5} -1]
} -returnCodes error -result {supply: the transfer curve ends at a gain of 1 or more}

test supply-4.9 {a garbled, missing or non-finite value fails} -body {
    set curve [gain_curve 0.5 {0.5 0.5 1.5 1.5 0.5} -1]
    lmap point {{0.25 abc} {0.25} {0.25 nan} {inf 0.3} {0.25 0.3 0.1}} {
        list [catch {supply::unity_points [linsert $curve 3 $point]} message] $message
    }
} -result {{1 {supply: transfer point '0.25 abc' holds 'abc', not a number}}\
    {1 {supply: transfer point '0.25' is not a pair}}\
    {1 {supply: transfer point '0.25 nan' holds 'nan', not a number}}\
    {1 {supply: transfer point 'inf 0.3' holds 'inf', not a number}}\
    {1 {supply: transfer point '0.25 0.3 0.1' is not a pair}}}

test supply-4.10 {a curve too short to hold two gains fails} -body {
    supply::unity_points {{0 0.5} {0.1 0.4}}
} -returnCodes error -result {supply: a transfer curve of 2 points is too short}

test supply-4.11 {a curve that gives one input twice fails} -body {
    supply::unity_points [linsert [gain_curve 0.5 {0.5 0.5 1.5 1.5 0.5} -1] 2 {0.1 0.3}]
} -returnCodes error -result {supply: the transfer curve gives input 0.1 V twice}

test supply-4.12 {the margins of a curve} -body {
    rounded [supply::margins [gain_curve 0.5 {0.5 1.5 0.5 1.5 0.5} -1]]
} -result {nm_low 0.0000 nm_high 0.0500 vil 0.1000 vih 0.4000 vol 0.1000 voh 0.4500}

# least margin over the arcs
test supply-5.1 {each least is taken when the first arc holds the lower margins} -body {
    supply::least {{a {nm_low 0.11 nm_high 0.12}} {b {nm_low 0.15 nm_high 0.18}}}
} -result {nm_v 0.11 nm_low_v 0.11 nm_high_v 0.12 worst a}

test supply-5.2 {each least is taken when the second arc holds the lower margins} -body {
    supply::least {{b {nm_low 0.15 nm_high 0.18}} {a {nm_low 0.11 nm_high 0.12}}}
} -result {nm_v 0.11 nm_low_v 0.11 nm_high_v 0.12 worst a}

test supply-5.3 {the low and high leasts may come from different arcs, in both orders} -body {
    list [supply::least {{a {nm_low 0.12 nm_high 0.20}} {b {nm_low 0.15 nm_high 0.11}}}] \
        [supply::least {{b {nm_low 0.15 nm_high 0.11}} {a {nm_low 0.12 nm_high 0.20}}}]
} -result {{nm_v 0.11 nm_low_v 0.12 nm_high_v 0.11 worst b} {nm_v 0.11 nm_low_v 0.12 nm_high_v 0.11 worst b}}

test supply-5.4 {no margins fail} -body {
    supply::least {}
} -returnCodes error -result {supply: no noise margins to reduce}

# tables that ngspice writes

# Write text to a file in a folder
proc write_file {folder name text} {
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return a sweep table of the given rows
proc sweep_text {columns rows} {
    set lines [list " [join $columns "  "]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.8e $value}] "  "]"
    }
    return "[join $lines \n]\n"
}

set sweep_rows {{0.0 0.5} {0.001 0.49} {0.002 0.3} {0.003 0.0}}

test supply-6.1 {a table is read} -setup {
    set folder [scratch supply-table]
} -body {
    set path [write_file $folder t.txt [sweep_text {v-sweep v(out0_0)} $sweep_rows]]
    set rows [supply::read_table $path {v-sweep v(out0_0)}]
    supply::check_sweep $rows $path 0.0 0.003 0.001
    llength $rows
} -cleanup {
    file delete -force $folder
} -result 4

test supply-6.2 {a missing table fails} -body {
    supply::read_table [file join [scratch supply-none] t.txt] {v-sweep v(out0_0)}
} -returnCodes error -match glob -result {supply: ngspice wrote no table */t.txt}

test supply-6.3 {a table with other columns fails} -setup {
    set folder [scratch supply-table]
} -body {
    supply::read_table [write_file $folder t.txt [sweep_text {v-sweep v(out1_0)} $sweep_rows]] \
        {v-sweep v(out0_0)}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {supply: */t.txt has columns 'v-sweep v(out1_0)', not 'v-sweep v(out0_0)'}

test supply-6.4 {a truncated row fails} -setup {
    set folder [scratch supply-table]
} -body {
    set text [sweep_text {v-sweep v(out0_0)} $sweep_rows]
    supply::read_table [write_file $folder t.txt [string range $text 0 end-17]] {v-sweep v(out0_0)}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {supply: */t.txt:5 holds 1 values, not 2}

test supply-6.5 {a garbled or non-finite value fails} -setup {
    set folder [scratch supply-table]
} -body {
    lmap value {4.9e-0x1 nan -inf} {
        set text " v-sweep v(out0_0)\n 0.0 0.5\n 1.0e-03 $value\n"
        list [catch {supply::read_table [write_file $folder t.txt $text] {v-sweep v(out0_0)}} message] \
            [file tail $message]
    }
} -cleanup {
    file delete -force $folder
} -result {{1 {t.txt:3 holds '4.9e-0x1', not a number}} {1 {t.txt:3 holds 'nan', not a number}}\
    {1 {t.txt:3 holds '-inf', not a number}}}

test supply-6.6 {a table that stops short of the sweep fails} -setup {
    set folder [scratch supply-table]
} -body {
    set path [write_file $folder t.txt [sweep_text {v-sweep v(out0_0)} [lrange $sweep_rows 0 2]]]
    supply::check_sweep [supply::read_table $path {v-sweep v(out0_0)}] $path 0.0 0.003 0.001
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {supply: */t.txt holds 3 rows, not the 4 of the sweep}

test supply-6.7 {a table off the sweep's points fails} -setup {
    set folder [scratch supply-table]
} -body {
    set rows [lreplace $sweep_rows 2 2 {0.0025 0.3}]
    set path [write_file $folder t.txt [sweep_text {v-sweep v(out0_0)} $rows]]
    supply::check_sweep [supply::read_table $path {v-sweep v(out0_0)}] $path 0.0 0.003 0.001
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {supply: */t.txt row 3 is at 2.50000000e-03, not 0.002}

test supply-6.8 {an empty table fails} -setup {
    set folder [scratch supply-table]
} -body {
    supply::read_table [write_file $folder t.txt ""] {v-sweep v(out0_0)}
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {supply: */t.txt has columns '', not 'v-sweep v(out0_0)'}

# operating points against the supply
#
# The xor2 vectors are 00, 01, 10 and 11, so X is 0, 1, 1, 0.

# Build rows of ideal outputs from 0.10 to 0.50 V, with changes by grid point
proc dc_rows {changes} {
    set rows {}
    for {set mv 100} {$mv <= 500} {incr mv 10} {
        set vdd [expr {$mv / 1000.0}]
        set row [list $vdd 0.0 $vdd $vdd 0.0]
        if {[dict exists $changes $mv]} {
            lassign [dict get $changes $mv] column value
            lset row $column $value
        }
        lappend rows $row
    }
    return $rows
}

set xor2_vectors [hadra::function::states {A B}]

test supply-7.1 {operating points that hold at every supply give 0.10 V} -body {
    supply::held_from [dc_rows {}] $xor2_model $xor2_vectors
} -result 0.10

test supply-7.2 {an output just inside the band at 0.10 V still holds, just outside it does not} -body {
    list [supply::held_from [dc_rows {100 {2 0.0901}}] $xor2_model $xor2_vectors] \
        [supply::held_from [dc_rows {100 {2 0.0899}}] $xor2_model $xor2_vectors]
} -result {0.10 0.11}

test supply-7.3 {a supply counts only when every point above it holds} -body {
    supply::held_from [dc_rows {200 {4 0.05}}] $xor2_model $xor2_vectors
} -result 0.21

test supply-7.4 {operating points off their rails at 0.50 V fail} -body {
    supply::held_from [dc_rows {500 {1 0.06}}] $xor2_model $xor2_vectors
} -returnCodes error -result {supply: an operating point lies off its rail at 0.50 V}

test supply-7.5 {a row with a missing output fails} -body {
    supply::held_from [lreplace [dc_rows {}] end end {0.5 0.0 0.5 0.5}] $xor2_model $xor2_vectors
} -returnCodes error -result {supply: an operating-point row holds 4 values, not 5}

# the step from the Liberty

# Return Liberty text of one cell whose tables are the given rise and fall values
#
# settings replaces the units, thresholds and template variables.
proc liberty_text {settings {rise_values {}} {fall_values {}}} {
    set defaults {
        @UNITS@ {time_unit : "1ns"; capacitive_load_unit (1, pf);}
        @SLEWS@ {}
        @VARIABLES@ {variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;}
        @RISE_INDEX@ {}
    }
    if {$rise_values eq ""} {
        set rise_values {"100, 120, 160", "110, 130, 170", "150, 170, 210"}
    }
    if {$fall_values eq ""} {
        set fall_values {"90, 110, 150", "100, 120, 160", "140, 160, 200"}
    }
    set text {
        library (test) {
            @UNITS@
            @SLEWS@
            lu_table_template (t3) {
                @VARIABLES@
                index_1 ("10, 30, 100");
                index_2 ("0.002, 0.004, 0.008");
            }
            cell (hadra_xor2_1) {
                pin (X) {
                    direction : output;
                    timing () {
                        related_pin : "A";
                        timing_sense : positive_unate;
                        cell_rise (t3) { @RISE_INDEX@ values (@RISE@); }
                        cell_fall (t3) { values (@FALL@); }
                    }
                }
            }
        }
    }
    return [string map [dict merge $defaults $settings [list @RISE@ $rise_values @FALL@ $fall_values]] $text]
}

# Round the values of a dict to six digits
proc digits {values} {
    dict map {name value} $values {format %.6g $value}
}

# Return the timing of a Liberty text, rounded
proc timing_of {text} {
    digits [supply::timing [hadra::liberty::parse $text test] hadra_xor2_1]
}

test supply-8.1 {the stand-in at tt gives the first slew, the middle load and 100 times the slowest delay} -body {
    digits [supply::timing [hadra::liberty::read [file join $cases supply_standin_tt.lib]] hadra_xor2_1]
} -result {slew_ns 10 load_pf 0.004 delay_ns 176.9 step_ns 17690 rise_ns 16.6667 fall_ns 16.6667}

test supply-8.2 {the slowest table is taken whether rise or fall is slower} -body {
    list [timing_of [liberty_text {}]] \
        [timing_of [liberty_text {} {"100, 120, 160", "110, 130, 170", "150, 170, 210"} \
            {"100, 125, 160", "110, 130, 170", "150, 170, 210"}]]
} -result {{slew_ns 10 load_pf 0.004 delay_ns 120 step_ns 12000 rise_ns 16.6667 fall_ns 16.6667}\
    {slew_ns 10 load_pf 0.004 delay_ns 125 step_ns 12500 rise_ns 16.6667 fall_ns 16.6667}}

test supply-8.3 {the ramps follow the library's thresholds and derating} -body {
    timing_of [liberty_text {@SLEWS@ {slew_derate_from_library : 0.6; slew_lower_threshold_pct_rise : 20;
        slew_upper_threshold_pct_rise : 80; slew_lower_threshold_pct_fall : 10; slew_upper_threshold_pct_fall : 90;}}]
} -result {slew_ns 10 load_pf 0.004 delay_ns 120 step_ns 12000 rise_ns 10 fall_ns 7.5}

test supply-8.4 {times in ps and loads in fF are converted} -body {
    timing_of [liberty_text {@UNITS@ {time_unit : "1ps"; capacitive_load_unit (1, ff);}}]
} -result {slew_ns 0.01 load_pf 4e-06 delay_ns 0.12 step_ns 12 rise_ns 0.0166667 fall_ns 0.0166667}

test supply-8.5 {a Liberty without its units fails} -body {
    list [catch {timing_of [liberty_text {@UNITS@ {capacitive_load_unit (1, pf);}}]} message] $message \
        [catch {timing_of [liberty_text {@UNITS@ {time_unit : "1ns";}}]} message] $message \
        [catch {timing_of [liberty_text {@UNITS@ {time_unit : "1ms"; capacitive_load_unit (1, pf);}}]} message] \
        $message
} -result {1 {supply: the Liberty has no time_unit}\
    1 {liberty: library (test) has not one capacitive_load_unit}\
    1 {supply: the Liberty time_unit '1ms' is not one of ps ns us}}

test supply-8.6 {a template with load on index_1 fails} -body {
    timing_of [liberty_text {@VARIABLES@ {variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;}}]
} -returnCodes error -result {supply: template t3 of hadra_xor2_1 indexes 'total_output_net_capacitance input_net_transition', not input slew and load}

test supply-8.7 {tables with unlike indexes fail} -body {
    timing_of [liberty_text {@RISE_INDEX@ {index_1 ("20, 30, 100");}}]
} -returnCodes error -result {supply: the delay tables of hadra_xor2_1 do not share one index_1}

test supply-8.8 {thresholds that do not rise fail} -body {
    timing_of [liberty_text {@SLEWS@ {slew_lower_threshold_pct_fall : 80; slew_upper_threshold_pct_fall : 20;}}]
} -returnCodes error -result {supply: the Liberty's fall slew runs from 80 % to 20 % with derating 1.0}

test supply-8.9 {a garbled threshold fails} -body {
    timing_of [liberty_text {@SLEWS@ {slew_derate_from_library : 0.6x;}}]
} -returnCodes error -result {supply: the Liberty gives slew_derate_from_library as '0.6x', not a number}

test supply-8.10 {a cell that the Liberty lacks fails} -body {
    supply::timing [hadra::liberty::parse [liberty_text {}] test] hadra_xor2_2
} -returnCodes error -result {liberty: 0 groups cell (hadra_xor2_2) where one was expected}

# decks

# Read a file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set walk_timing {slew_ns 10.0 load_pf 0.004 delay_ns 10.0 step_ns 1000.0 rise_ns 20.0 fall_ns 10.0}

test supply-9.1 {each input of a walk ramps once for each change of its level} -setup {
    set folder [scratch supply-deck]
    file mkdir $folder
} -body {
    set deck [file join $folder walk.sp]
    supply::walk_deck $deck $xor2_model $xor2_ports 0.3 $walk_timing {header.spice options.spice cell.spice}
    regexp -all -inline -line {^(?:vin_|x0 |cload|tran |vsupply).*$} [read_text $deck]
} -cleanup {
    file delete -force $folder
} -result {{vsupply vpwr 0 0.3} {x0 in_A in_B 0 0 vpwr vpwr out0_0 hadra_xor2_1} {cload0 out0_0 0 4.000000e-15}\
    {vin_A in_A 0 pwl(0 0 2.000000e-06 0 2.020000e-06 0.3 4.000000e-06 0.3 4.010000e-06 0)}\
    {vin_B in_B 0 pwl(0 0 1.000000e-06 0 1.020000e-06 0.3 3.000000e-06 0.3 3.010000e-06 0)}\
    {tran 5.000000e-09 5.000000e-06}}

test supply-9.2 {each step of a walk is read just before the next} -setup {
    set folder [scratch supply-deck]
    file mkdir $folder
} -body {
    set deck [file join $folder walk.sp]
    supply::walk_deck $deck $xor2_model $xor2_ports 0.3 $walk_timing {header.spice options.spice cell.spice}
    regexp -all -inline -line {^meas .*$} [read_text $deck]
} -cleanup {
    file delete -force $folder
} -result {{meas tran s0_0 find v(out0_0) at=9.990000e-07} {meas tran s1_0 find v(out0_0) at=1.999000e-06}\
    {meas tran s2_0 find v(out0_0) at=2.999000e-06} {meas tran s3_0 find v(out0_0) at=3.999000e-06}\
    {meas tran s4_0 find v(out0_0) at=4.999000e-06}}

test supply-9.3 {a three-input cell walks nine steps with no new code} -setup {
    set folder [scratch supply-deck]
    file mkdir $folder
} -body {
    set model [hadra::function::read_model [file join $cases function_xor3.v]]
    set deck [file join $folder walk.sp]
    set vectors [supply::walk_deck $deck $model {A B C VGND VNB VPB VPWR X} 0.3 $walk_timing \
        {header.spice options.spice cell.spice}]
    set text [read_text $deck]
    list [levels $vectors] [regexp -all -line {^meas tran s\d_0 } $text] [regexp -all -line {^vin_} $text]
} -cleanup {
    file delete -force $folder
} -result {{000 001 011 010 110 111 101 100 000} 9 3}

test supply-9.4 {each arc's instance follows the sweep with its sides at their levels} -setup {
    set folder [scratch supply-deck]
    file mkdir $folder
} -body {
    set deck [file join $folder noise.sp]
    set vectors [supply::noise_deck $deck $xor2_model $xor2_ports [hadra::function::arcs $xor2_model] 0.5 \
        {header.spice options.spice cell.spice} noise.txt]
    list $vectors [regexp -all -inline -line {^(?:x\d|dc |wrdata).*$} [read_text $deck]]
} -cleanup {
    file delete -force $folder
} -result {{v(out0_0) v(out1_0) v(out2_0) v(out3_0)} {{x0 sweep 0 0 0 vpwr vpwr out0_0 hadra_xor2_1}\
    {x1 sweep vpwr 0 0 vpwr vpwr out1_0 hadra_xor2_1} {x2 0 sweep 0 0 vpwr vpwr out2_0 hadra_xor2_1}\
    {x3 vpwr sweep 0 0 vpwr vpwr out3_0 hadra_xor2_1} {dc vsweep 0 0.5 0.001}\
    {wrdata noise.txt v(out0_0) v(out1_0) v(out2_0) v(out3_0)}}}

test supply-9.5 {every vector has an operating point on the supply sweep} -setup {
    set folder [scratch supply-deck]
    file mkdir $folder
} -body {
    set deck [file join $folder dc.sp]
    supply::dc_deck $deck $xor2_model $xor2_ports $xor2_vectors {header.spice options.spice cell.spice} dc.txt
    regexp -all -inline -line {^(?:x\d|dc ).*$} [read_text $deck]
} -cleanup {
    file delete -force $folder
} -result {{x0 0 0 0 0 vpwr vpwr out0_0 hadra_xor2_1} {x1 0 vpwr 0 0 vpwr vpwr out1_0 hadra_xor2_1}\
    {x2 vpwr 0 0 0 vpwr vpwr out2_0 hadra_xor2_1} {x3 vpwr vpwr 0 0 vpwr vpwr out3_0 hadra_xor2_1}\
    {dc vsupply 0.1 0.5 0.01}}

test supply-9.6 {a port with no role or a pin the netlist lacks fails} -body {
    list [catch {supply::nodes {A B VGND VNB VPB VPWR VDDIO X} $xor2_model {A 0 B 0} 0} message] $message \
        [catch {supply::nodes {A VGND VNB VPB VPWR X} $xor2_model {A 0 B 0} 0} message] $message
} -result {1 {supply: port VDDIO of hadra_xor2_1 has no role} 1 {supply: the netlist of hadra_xor2_1 has no port B}}

# runs against a fake ngspice

# Put a fake ngspice running the given shell lines first on PATH
#
# The deck is $2, as hadra::spice::run calls ngspice -b DECK, and $table
# is the file that the deck's wrdata names.
proc fake_ngspice {folder lines} {
    global env
    file mkdir $folder
    set fake [file join $folder ngspice]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\ntable=\$(sed -n 's/^wrdata \\(\[^ \]*\\).*/\\1/p' \"\$2\")\n$lines"
    close $channel
    file attributes $fake -permissions 0755
    set env(PATH) $folder:$env(PATH)
}

set path $env(PATH)
set includes {header.spice options.spice cell.spice}

# Print the given walk measures, one a step
proc walk_lines {values} {
    set lines {}
    set k 0
    foreach value $values {
        lappend lines "echo 's${k}_0 = $value'"
        incr k
    }
    return [join $lines \n]
}

test supply-10.1 {a walk with every output on its rail passes} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder [walk_lines {0.001 0.299 0.002 0.298 0.0}]
} -body {
    list [supply::walk $folder $xor2_model $xor2_ports 0.3 $walk_timing $includes] \
        [file exists [file join $folder walk_300.sp.log]]
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {{passed 1} 1}

test supply-10.2 {a walk with one output off its rail fails with the step} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder [walk_lines {0.001 0.299 0.002 0.2 0.0}]
} -body {
    supply::walk $folder $xor2_model $xor2_ports 0.3 $walk_timing $includes
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {passed 0 message {step 3 (AB=10): X at 0.2000 V, not within 0.0300 V of 0.300 V}}

test supply-10.3 {a walk with a missing, garbled or nan measure fails the run} -setup {
    set folder [scratch supply-fake]
} -body {
    lmap values {{0.001 0.299 0.002 0.298} {0.001 0.299 0.0x02 0.298 0.0} {0.001 nan 0.002 0.298 0.0}} {
        fake_ngspice $folder [walk_lines $values]
        set result [list [catch {supply::walk $folder $xor2_model $xor2_ports 0.3 $walk_timing $includes} message] \
            $message]
        set env(PATH) $path
        set result
    }
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {{1 {supply: measure s4_0 is missing from the ngspice output}}\
    {1 {supply: measure s2_0 is missing from the ngspice output}}\
    {1 {supply: measure s1_0 is missing from the ngspice output}}}

test supply-10.4 {a walk whose ngspice prints nothing fails the run} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder "exit 0"
} -body {
    supply::walk $folder $xor2_model $xor2_ports 0.3 $walk_timing $includes
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -result {supply: measure s0_0 is missing from the ngspice output}

test supply-10.5 {transfer curves that ngspice did not write fail} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder "exit 0"
} -body {
    supply::noise $folder $xor2_model $xor2_ports [hadra::function::arcs $xor2_model] 0.5 $includes
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {supply: ngspice wrote no table */noise.txt}

test supply-10.6 {truncated transfer curves fail} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder [join {
        {printf ' v-sweep v(out0_0) v(out1_0) v(out2_0) v(out3_0)\n' > "$table"}
        {printf ' 0.0 0.0 0.5 0.0 0.5\n 1.0e-03 0.0 0.5 0.0 0.5\n' >> "$table"}
    } \n]
} -body {
    supply::noise $folder $xor2_model $xor2_ports [hadra::function::arcs $xor2_model] 0.5 $includes
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {supply: */noise.txt holds 2 rows, not the 501 of the sweep}

test supply-10.7 {a garbled transfer curve fails} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder [join {
        {printf ' v-sweep v(out0_0) v(out1_0) v(out2_0) v(out3_0)\n' > "$table"}
        {printf ' 0.0 0.0 0.5 0.0 0.5\n 1.0e-03 0.0 0.5 0.0 0.5\n 2.0e-03 0.0 0.5 0.0\n' >> "$table"}
    } \n]
} -body {
    supply::noise $folder $xor2_model $xor2_ports [hadra::function::arcs $xor2_model] 0.5 $includes
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {supply: */noise.txt:4 holds 4 values, not 5}

test supply-10.8 {a stale table from an earlier run is not read} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder "exit 0"
    write_file $folder dc.txt [sweep_text {v-sweep v(out0_0) v(out1_0) v(out2_0) v(out3_0)} [dc_rows {}]]
} -body {
    supply::dc_vmin $folder $xor2_model $xor2_ports $includes
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {supply: ngspice wrote no table */dc.txt}

test supply-10.9 {an ngspice that exits 1 fails the run} -setup {
    set folder [scratch supply-fake]
    fake_ngspice $folder "[walk_lines {0.001 0.299 0.002 0.298 0.0}]\nexit 1"
} -body {
    supply::walk $folder $xor2_model $xor2_ports 0.3 $walk_timing $includes
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -returnCodes error -match glob -result {supply: ngspice exited with status 1 on *walk_300.sp:*}

# command line and main
test supply-11.1 {the command line takes a cell and an optional Liberty} -body {
    list [supply::arguments hadra_xor2_1] [supply::arguments {hadra_xor2_1 --lib a.lib}] \
        [supply::arguments {--lib a.lib hadra_xor2_2}]
} -result {{lib {} cell hadra_xor2_1} {lib a.lib cell hadra_xor2_1} {lib a.lib cell hadra_xor2_2}}

test supply-11.2 {a wrong command line is refused} -body {
    lmap argv {{} {hadra_xor2_1 hadra_xor2_2} {hadra_xor2_1 --lib} {hadra_xor2_1 --corner ss}} {
        list [catch {supply::arguments $argv} message] $message
    }
} -result {{1 {supply: usage: tclsh benches/supply.tcl CELL ?--lib PATH?}}\
    {1 {supply: usage: tclsh benches/supply.tcl CELL ?--lib PATH?}}\
    {1 {supply: usage: tclsh benches/supply.tcl CELL ?--lib PATH?}}\
    {1 {supply: usage: tclsh benches/supply.tcl CELL ?--lib PATH?}}}

set bench_environment {
    SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=tests/cases/drive_no_xor2_2.spice SIGNOFF_DIR=run
    SIGNOFF_VDD=0.5 SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_TEMP=25
}

test supply-11.3 {main refuses to run without each SIGNOFF_ variable} -body {
    lmap setting $bench_environment {
        set others [lsearch -all -inline -exact -not $bench_environment $setting]
        set result [run env -i PATH=$env(PATH) {*}$others \
            [info nameofexecutable] benches/supply.tcl hadra_xor2_1]
        list [dict get $result code] [string trim [dict get $result stderr]]
    }
} -result {{1 {supply: SIGNOFF_HEADER is not set; run the bench through signoff}}\
    {1 {supply: SIGNOFF_NETLIST is not set; run the bench through signoff}}\
    {1 {supply: SIGNOFF_DIR is not set; run the bench through signoff}}\
    {1 {supply: SIGNOFF_VDD is not set; run the bench through signoff}}\
    {1 {supply: SIGNOFF_CORNER is not set; run the bench through signoff}}\
    {1 {supply: SIGNOFF_PROCESS is not set; run the bench through signoff}}\
    {1 {supply: SIGNOFF_TEMP is not set; run the bench through signoff}}}

test supply-11.4 {main refuses a missing Liberty, an unknown process and a supply that is no number} -setup {
    set folder [scratch supply-main]
} -body {
    set environment [lmap setting $bench_environment {
        expr {[string match SIGNOFF_DIR=* $setting] ? "SIGNOFF_DIR=$folder" : $setting}
    }]
    lmap {extra argv} [list {} [list hadra_xor2_1 --lib [file join $cases missing.lib]] \
            SIGNOFF_PROCESS=nokit hadra_xor2_1 SIGNOFF_VDD=0.5x hadra_xor2_1] {
        set result [run env -i PATH=$env(PATH) {*}$environment {*}$extra \
            [info nameofexecutable] benches/supply.tcl {*}$argv]
        list [dict get $result code] [string trim [dict get $result stderr]]
    }
} -cleanup {
    file delete -force $folder
} -match glob -result {{1 {liberty: */tests/cases/missing.lib not found}}\
    {1 {corner: process 'nokit' is not one of tt ss ff sf fs}}\
    {1 {supply: SIGNOFF_VDD '0.5x' is not a positive number}}}

# cross-check of the noise margin
#
# tests/cases/supply_check_inverter.sp prints the transfer curve of a
# minimum inverter as a table. The unity-gain points are found here from
# forward differences, each placed at the middle of its two points, and
# must agree with the bench's within 5 mV.

# Read the printed rows of index, input and output, each index once in order
proc printed_curve {text} {
    set curve {}
    foreach line [split $text \n] {
        if {[regexp {^(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> index vin vout]} {
            if {$index != [llength $curve]} {
                error "the check deck printed row $index after [llength $curve] rows"
            }
            foreach value [list $vin $vout] {
                if {![regexp {^[-+]?[0-9]+\.[0-9]+e[-+][0-9]+$} $value]} {
                    error "the check deck printed '$value' in row $index"
                }
            }
            lappend curve [list $vin $vout]
        }
    }
    if {[llength $curve] != 501} {
        error "the check deck printed [llength $curve] rows, not 501"
    }
    return $curve
}

# Find the points where the slope of a falling curve crosses -1
proc slope_points {curve} {
    set low ""
    for {set k 0} {$k < [llength $curve] - 1} {incr k} {
        lassign [lindex $curve $k] x0 y0
        lassign [lindex $curve $k+1] x1 y1
        if {($y1 - $y0) / ($x1 - $x0) <= -1} {
            if {$low eq ""} {
                set low [expr {($x0 + $x1) / 2}]
                set high_out $y0
            }
            set high [expr {($x0 + $x1) / 2}]
            set low_out $y1
        }
    }
    if {$low eq ""} {
        error "the check deck's curve never falls at a slope of -1"
    }
    return [dict create vil $low vih $high nm_low [expr {$low - $low_out}] nm_high [expr {$high_out - $high}]]
}

# Run the check deck and the bench's routine on the inverter at one corner
proc inverter_margins {process temp} {
    global root cases
    set folder [scratch supply-inverter-$process]
    file mkdir $folder
    try {
        hadra::corner::header [file join $folder header.spice] $process $temp 0.5
        file copy [file join $root char options.spice] [file join $cases supply_inverter.spice] \
            [file join $cases supply_check_inverter.sp] $folder

        set deck [run ngspice -b [file join $folder supply_check_inverter.sp]]
        if {[dict get $deck code] != 0} {
            error "ngspice failed on the check deck: [string range [dict get $deck stdout] end-400 end]"
        }
        set check [slope_points [printed_curve [dict get $deck stdout]]]

        set model [hadra::function::read_model [file join $cases supply_inverter.v]]
        set netlist [file join $folder supply_inverter.spice]
        set ports [hadra::spice::ports $netlist supply_inverter test]
        set margins [supply::noise $folder $model $ports [hadra::function::arcs $model] 0.5 \
            [list [file join $folder header.spice] [file join $folder options.spice] $netlist]]
    } finally {
        file delete -force $folder
    }
    return [dict create check $check bench [lindex $margins 0 1]]
}

# Compare each point and margin within 5 mV
proc agree {both} {
    set off {}
    foreach name {vil vih nm_low nm_high} {
        set bench [dict get $both bench $name]
        set check [dict get $both check $name]
        puts [format "    %s: bench %.4f V, deck %.4f V, %+.2f mV" $name $bench $check \
            [expr {1000 * ($bench - $check)}]]
        if {abs($bench - $check) > 0.005} {
            lappend off $name
        }
    }
    return $off
}

test supply-12.1 {the inverter's points and margins agree with the printed curve at tt} -body {
    agree [inverter_margins tt 25]
} -result {}

test supply-12.2 {the inverter's points and margins agree with the printed curve at ss} -body {
    agree [inverter_margins ss -40]
} -result {}

# cross-check of vmin
#
# The bench runs on each extracted cell at ss with the Liberty that make lib
# wrote; the walk must then pass at vmin_v and fail 10 mV under it.

# Run the bench and two walks on one cell at ss
proc vmin_walks {cell} {
    global root cases
    set netlist [file join $root build extracted $cell.spice]
    if {![file isfile $netlist]} {
        error "$netlist not found; run make extract"
    }
    set lib [file join $root build lib [hadra::corner::lib_name ss -40 0.5].lib]
    if {![file isfile $lib]} {
        error "$lib not found; run make lib"
    }
    set folder [scratch supply-vmin-$cell]
    file mkdir [file join $folder bench]
    try {
        set header [hadra::corner::header [file join $folder header.spice] ss -40 0.5]
        set bench [run env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist \
            SIGNOFF_DIR=[file join $folder bench] SIGNOFF_VDD=0.5 SIGNOFF_CORNER=ss \
            SIGNOFF_PROCESS=ss SIGNOFF_TEMP=-40 \
            [info nameofexecutable] benches/supply.tcl $cell --lib $lib]
        if {[dict get $bench code] != 0} {
            error "the bench failed: [string trim [dict get $bench stderr]]"
        }
        if {![regexp -line {^vmin_v = (0\.\d\d)$} [dict get $bench stdout] -> vmin]} {
            error "the bench printed no vmin_v"
        }

        set model [hadra::function::read_model [file join $root cells $cell $cell.v]]
        set ports [hadra::spice::ports $netlist $cell test]
        set timing [supply::timing [hadra::liberty::read $lib] $cell]
        set includes [list $header [file join $root char options.spice] $netlist]
        set results {}
        foreach vdd [list $vmin [format %.2f [expr {$vmin - 0.01}]]] {
            set walk [supply::walk $folder $model $ports $vdd $timing $includes]
            puts "    $cell at ss: walk at $vdd V [expr {[dict get $walk passed] ? "passes" : "fails"}]"
            lappend results [dict get $walk passed]
        }
    } finally {
        file delete -force $folder
    }
    return $results
}

test supply-13.1 {hadra_xor2_1 at ss passes the walk at vmin_v and fails it 10 mV under} -body {
    vmin_walks hadra_xor2_1
} -result {1 0}

test supply-13.2 {hadra_xor2_2 at ss passes the walk at vmin_v and fails it 10 mV under} -body {
    vmin_walks hadra_xor2_2
} -result {1 0}

cleanupTests
