# Sizing loop tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root sizing loop.tcl]
set cases [file join $root tests cases loop]

# Return the index and J of the best row of a case log
proc best_of {name} {
    set row [hadra::loop::best [hadra::loop::read_log [file join $::cases $name]] $name]
    list [dict get $row index] [dict get $row j_fj_ns]
}

# Return the width vector of a cell with one group changed
proc changed {cell group w} {
    set settings [hadra::loop::settings $cell]
    set groups [hadra::loop::groups $cell]
    set widths [lmap name [dict keys $groups] {dict get $settings start $name}]
    set sizes [hadra::loop::vector $groups $widths {}]
    dict set sizes $group w $w
    return $sizes
}

# Run a script and return what it printed, printing it too
proc capture {script} {
    set saved [interp alias {} puts]
    rename ::puts ::real_puts
    proc ::puts {args} {
        append ::captured [lindex $args end] \n
        ::real_puts {*}$args
    }
    set ::captured ""
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::real_puts ::puts
    }
    return $::captured
}

# Put stand-ins for Magic and ngspice first on PATH that note each call
proc stand_ins {folder} {
    file mkdir $folder
    foreach tool {magic ngspice} {
        set path [file join $folder $tool]
        set channel [open $path w]
        puts $channel "#!/bin/sh\necho $tool >> [file join $folder calls]\nexit 1"
        close $channel
        file attributes $path -permissions 0755
    }
    set ::saved_path $::env(PATH)
    set ::env(PATH) $folder:$::env(PATH)
}

proc restore_path {} {
    set ::env(PATH) $::saved_path
}

# log and best row
test loop-1.1 {the best row has the least J with the least first} -body {
    best_of least_first.csv
} -result {1 290.259}

test loop-1.2 {the best row has the least J with the least last} -body {
    best_of least_last.csv
} -result {3 290.259}

test loop-1.3 {the earlier of two equal rows is the best} -body {
    best_of tie.csv
} -result {1 290.259}

test loop-1.4 {a log with no feasible row fails} -body {
    best_of none_feasible.csv
} -returnCodes error -result {loop: none_feasible.csv has no feasible row}

test loop-1.5 {a figure that is not a number fails} -body {
    best_of garbled_number.csv
} -returnCodes error -match glob -result {*garbled_number.csv:3 has delay_ns 'fast', not a number}

test loop-1.6 {a feasible row with J inf fails} -body {
    best_of feasible_inf.csv
} -returnCodes error -match glob -result {*feasible_inf.csv:3 is feasible with J 'inf'}

test loop-1.7 {an infeasible row with a finite J fails} -body {
    best_of infeasible_j.csv
} -returnCodes error -match glob -result {*infeasible_j.csv:3 is infeasible with J '250'*}

test loop-1.8 {a row cut short fails} -body {
    best_of short_row.csv
} -returnCodes error -match glob -result {*short_row.csv:3 holds no row of 17 fields}

test loop-1.9 {a log whose last line has no end fails} -body {
    best_of truncated.csv
} -returnCodes error -match glob -result {*truncated.csv is truncated*}

test loop-1.10 {a header other than the log's fails} -body {
    best_of wrong_header.csv
} -returnCodes error -match glob -result {*wrong_header.csv has the header*}

test loop-1.11 {an index out of sequence fails} -body {
    best_of index_gap.csv
} -returnCodes error -match glob -result {*index_gap.csv:3 has index '3', not 2}

test loop-1.12 {a missing log fails} -body {
    best_of no_such_log.csv
} -returnCodes error -match glob -result {loop: log *no_such_log.csv not found}

test loop-1.13 {a written log reads back with the same rows} -setup {
    set path [scratch loop-log]/log.csv
} -body {
    set rows [hadra::loop::read_log [file join $cases least_last.csv]]
    hadra::loop::write_log $path $rows
    expr {[hadra::loop::read_log $path] eq $rows}
} -cleanup {
    file delete -force [file dirname $path]
} -result 1

# Write least_first.csv with another J in row 1 and read it
proc log_with_j {j} {
    set folder [scratch loop-j]
    file mkdir $folder
    set channel [open [file join $::cases least_first.csv] r]
    set text [read $channel]
    close $channel
    set path [file join $folder log.csv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list ,290.259,yes, ,$j,yes,] $text]
    close $channel
    try {
        return [llength [hadra::loop::read_log $path]]
    } finally {
        file delete -force $folder
    }
}

test loop-1.14 {a feasible row whose J is not its own E D fails} -body {
    # row 1: (1.3 fJ + 4.4 pW x 20 x 220 ns) x 220 ns = 290.259 fJ ns
    best_of written_j.csv
} -returnCodes error -match glob -result {*written_j.csv:2 has J 286, where its delay, energy and leakage give 290.259}

test loop-1.15 {a J 1.7e-5 over its row's figures passes and one 4.1e-5 over fails} -body {
    list [log_with_j 290.264] [catch {log_with_j 290.271} message] $message
} -match glob -result {3 1 {*:2 has J 290.271, where*give 290.259}}

test loop-1.16 {a J 1.7e-5 under its row's figures passes and one 4.1e-5 under fails} -body {
    list [log_with_j 290.254] [catch {log_with_j 290.247} message] $message
} -match glob -result {3 1 {*:2 has J 290.247, where*give 290.259}}

# objective
test loop-2.1 {J is E D with twenty delays of leakage, by hand} -body {
    # 1 fJ + 5 pW x 20 x 200 ns = 1.02 fJ, times 200 ns
    format %.4f [hadra::sizing::objective 200.0 1e-15 5e-12]
} -result 204.0000

test loop-2.2 {a negative energy fails} -body {
    hadra::sizing::objective 200.0 -1e-15 5e-12
} -returnCodes error -result {sizing: energy '-1e-15' is not a number at or above zero}

test loop-2.3 {a garbled delay fails} -body {
    hadra::sizing::objective nan 1e-15 5e-12
} -returnCodes error -result {sizing: delay 'nan' is not a number at or above zero}

# area cap and noise floor
test loop-2.4 {an area 0.001 um2 over the cap is refused} -body {
    hadra::loop::area_reason 12.518 12.517
} -result {area: 12.518 um2 over the 12.517 um2 cap}

test loop-2.5 {an area 0.001 um2 under the cap passes} -body {
    hadra::loop::area_reason 12.517 12.518
} -result {}

test loop-2.6 {a margin of 0.099 V at tt beside 0.101 V at ss is refused at tt} -body {
    hadra::loop::noise_reason {nm_tt_v 0.099 nm_ss_v 0.101} 0.10
} -result {noise: 0.099 V at tt, under the 0.10 V floor}

test loop-2.7 {a margin of 0.099 V at ss beside 0.101 V at tt is refused at ss} -body {
    hadra::loop::noise_reason {nm_tt_v 0.101 nm_ss_v 0.099} 0.10
} -result {noise: 0.099 V at ss, under the 0.10 V floor}

test loop-2.8 {margins of 0.101 V at both corners pass} -body {
    hadra::loop::noise_reason {nm_tt_v 0.101 nm_ss_v 0.101} 0.10
} -result {}

test loop-2.9 {the lesser of two margins under the floor is reported, in either order} -body {
    list [hadra::loop::noise_reason {nm_tt_v 0.05 nm_ss_v 0.08} 0.10] \
        [hadra::loop::noise_reason {nm_tt_v 0.08 nm_ss_v 0.05} 0.10]
} -result {{noise: 0.050 V at tt, under the 0.10 V floor} {noise: 0.050 V at ss, under the 0.10 V floor}}

test loop-2.10 {a missing margin fails} -body {
    hadra::loop::noise_reason {nm_tt_v 0.15 nm_ss_v {}} 0.10
} -returnCodes error -result {loop: noise margin '' at ss is not a number}

# vector check
test loop-3.1 {a 0.70 um nfet group in 0.515 um fingers is refused as 0.35 um fingers} -body {
    hadra::loop::refusal [hadra::loop::groups hadra_xor2_1] [changed hadra_xor2_1 nor_a_n 0.70]
} -match glob -result {group nor_a_n: finger 0.35 um (0.7 um in 2) is under the 0.42 um model bin}

test loop-3.2 {a two-finger group in the fold gap is refused} -body {
    hadra::loop::refusal [hadra::loop::groups hadra_xor2_2] [changed hadra_xor2_2 inv_n 1.10]
} -result {group inv_n: finger 0.365 um (1.1 um in 3) is under the 0.42 um model bin}

test loop-3.3 {a pfet group that folds into two fingers where the generator draws one is refused} -body {
    hadra::loop::refusal [hadra::loop::groups hadra_xor2_1] [changed hadra_xor2_1 nor_a_p 1.60]
} -result {group nor_a_p: 1.6 um folds into 2 fingers, and the generator draws 1}

test loop-3.4 {an nfet group that folds into one finger where the generator draws two is refused} -body {
    hadra::loop::refusal [hadra::loop::groups hadra_xor2_2] [changed hadra_xor2_2 inv_n 0.50]
} -result {group inv_n: 0.5 um folds into 1 fingers, and the generator draws 2}

test loop-3.5 {a finger just past the bounds rounded inward is refused} -body {
    hadra::loop::refusal [hadra::loop::groups hadra_xor2_1] [changed hadra_xor2_1 nor_a_n 0.515]
} -result {group nor_a_n at 0.515 um lies outside its bounds, 0.42 to 0.51 um}

test loop-3.6 {the widest legal finger passes} -body {
    hadra::loop::refusal [hadra::loop::groups hadra_xor2_1] [changed hadra_xor2_1 nor_a_n 0.51]
} -result {}

test loop-3.7 {bounds are n fingers from the bin to the limit, rounded inward} -body {
    list [hadra::loop::bounds {row n fingers 1}] [hadra::loop::bounds {row n fingers 2}] \
        [hadra::loop::bounds {row p fingers 1}] [hadra::loop::bounds {row n fingers 3}]
} -result {{0.42 0.51} {0.84 1.03} {0.42 1.00} {1.26 1.54}}

test loop-3.10 {two pfet fingers start just above one finger's limit} -body {
    set groups {g {row p fingers 2}}
    list [hadra::loop::bounds {row p fingers 2}] \
        [hadra::loop::refusal $groups {g {w 1.01 flavour pfet_01v8}}] \
        [hadra::loop::refusal $groups {g {w 1.00 flavour pfet_01v8}}]
} -result {{1.01 2.00} {} {group g: 1 um folds into 1 fingers, and the generator draws 2}}

test loop-3.8 {a refused vector is logged before Magic or ngspice runs} -setup {
    set folder [scratch loop-refused]
    stand_ins [file join $folder bin]
} -body {
    set result [hadra::loop::evaluate hadra_xor2_1 [file join $folder c1] \
        [changed hadra_xor2_1 nor_a_n 0.70] [hadra::loop::settings hadra_xor2_1]]
    set row [hadra::loop::row 1 all_pfet_01v8 $result]
    list [dict get $row feasible] [dict get $row j_fj_ns] [dict get $row reason] \
        [file exists [file join $folder bin calls]] [file exists [file join $folder c1]]
} -cleanup {
    restore_path
    file delete -force $folder
} -result {no inf {vector: group nor_a_n: finger 0.35 um (0.7 um in 2) is under the 0.42 um model bin} 0 0}

test loop-3.9 {a vector with the wrong finger count is logged before Magic runs} -setup {
    set folder [scratch loop-count]
    stand_ins [file join $folder bin]
} -body {
    set result [hadra::loop::evaluate hadra_xor2_1 [file join $folder c1] \
        [changed hadra_xor2_1 aoi_c_p 1.60] [hadra::loop::settings hadra_xor2_1]]
    list [dict get $result reason] [file exists [file join $folder bin calls]]
} -cleanup {
    restore_path
    file delete -force $folder
} -result {{vector: group aoi_c_p: 1.6 um folds into 2 fingers, and the generator draws 1} 0}

# Evaluate a changed vector of hadra_xor2_1 with stand-ins on PATH and
# return the tools that it called
proc tools_called {group w} {
    set folder [scratch loop-called]
    stand_ins [file join $folder bin]
    try {
        hadra::loop::evaluate hadra_xor2_1 [file join $folder c1] [changed hadra_xor2_1 $group $w] \
            [hadra::loop::settings hadra_xor2_1]
        set calls [file join $folder bin calls]
        if {![file exists $calls]} {
            return {}
        }
        set channel [open $calls r]
        set called [lsort -unique [split [string trim [read $channel]] \n]]
        close $channel
        return $called
    } finally {
        restore_path
        file delete -force $folder
    }
}

test loop-3.11 {a vector with a 0.40 um finger reaches neither Magic nor ngspice} -body {
    tools_called nor_a_n 0.40
} -result {}

test loop-3.12 {a vector with a 1.60 um pfet in one finger, over the painter's limit, reaches neither} -body {
    tools_called nor_a_p 1.60
} -result {}

test loop-3.13 {a vector inside its bounds reaches Magic} -body {
    tools_called nor_a_n 0.44
} -result {magic}

# simplex steps
test loop-4.1 {steps are a quarter of each range and at least two grid steps} -body {
    hadra::loop::steps {a {row n fingers 1} b {row p fingers 1}} {0.44 0.60}
} -result {0.02 0.15}

test loop-4.2 {a start on the upper bound steps inward} -body {
    hadra::loop::steps {a {row n fingers 1} b {row p fingers 1}} {0.51 1.00}
} -result {-0.02 -0.15}

test loop-4.3 {a start on the lower bound steps inward against a sign drawn outward} -body {
    hadra::loop::steps {a {row n fingers 1} b {row p fingers 1}} {0.42 0.42} {-1 -1}
} -result {0.02 0.15}

test loop-4.4 {a step is cut to the room left} -body {
    hadra::loop::steps {b {row p fingers 1}} {0.90}
} -result {-0.15}

test loop-4.5 {a start outside the bounds fails} -body {
    hadra::loop::steps {a {row n fingers 1}} {0.52}
} -returnCodes error -result {loop: the start of group a at 0.52 um lies outside its bounds, 0.42 to 0.51 um}

# search with a stand-in measurement
#
# The stand-in gives J = 100 plus 1000 times the squared distance from a
# target vector, as the energy at a 200 ns delay without leakage, and
# makes the first vertex of the starting simplex infeasible.
proc stand_in_jobs {cell jobs settings workers} {
    set target {0.50 0.49 0.70 0.55 0.47 0.45 0.44 0.90 0.62 0.75}
    set results {}
    foreach job $jobs {
        lassign $job folder pattern sizes
        set widths [lmap {group entry} $sizes {dict get $entry w}]
        set result [dict create vector [hadra::loop::vector_text $sizes] \
            flavours [hadra::loop::flavour_text $sizes] area_um2 12.512 delay_ns 200 \
            input_fj 0.4 leakage_pw 0.0 nm_tt_v 0.15 nm_ss_v 0.18 full_rail pass]
        if {[lindex $widths 0] == 0.48} {
            lappend results [dict replace $result full_rail fail j_fj_ns inf feasible no \
                reason "full rail: stand-in miss at fs, 100 C"]
            continue
        }
        set sum 0.0
        foreach w $widths t $target {
            set sum [expr {$sum + ($w - $t) ** 2}]
        }
        set j [expr {100 + 1000 * $sum}]
        lappend results [dict replace $result energy_fj [expr {$j / 200.0}] j_fj_ns $j feasible yes reason ""]
    }
    return $results
}

test loop-5.1 {an infeasible vertex in the starting simplex does not stop the search} -setup {
    set folder [scratch loop-search]
    rename hadra::loop::run_jobs saved_run_jobs
    rename stand_in_jobs hadra::loop::run_jobs
    set hadra::loop::cell hadra_xor2_1
    set hadra::loop::rows {}
    set hadra::loop::evaluated 0
    set hadra::loop::calls 0
    set hadra::loop::budget 30
    set hadra::loop::log_path [file join $folder log.csv]
    expr {srand(1)}
} -body {
    set settings [hadra::loop::settings hadra_xor2_1]
    hadra::loop::search all_pfet_01v8 {} [hadra::loop::groups hadra_xor2_1] $settings $folder 1
    set rows [hadra::loop::read_log [file join $folder log.csv]]
    set first [lindex $rows 0]
    set best [hadra::loop::best $rows search]
    puts "  search: [llength $rows] rows, start J [dict get $first j_fj_ns], best J [dict get $best j_fj_ns] in row [dict get $best index]"
    list [llength $rows] [dict get [lindex $rows 1] feasible] [dict get [lindex $rows 1] j_fj_ns] \
        [expr {[dict get $best j_fj_ns] < [dict get $first j_fj_ns]}] [expr {[dict get $best index] > 11}]
} -cleanup {
    rename hadra::loop::run_jobs stand_in_jobs
    rename saved_run_jobs hadra::loop::run_jobs
    file delete -force $folder
} -result {30 no inf 1 1}

test loop-5.2 {the optimiser sees the finite penalty for an infeasible point and the log keeps inf} -setup {
    set folder [scratch loop-penalty]
    rename hadra::loop::run_jobs saved_run_jobs
    rename stand_in_jobs hadra::loop::run_jobs
    set hadra::loop::cell hadra_xor2_1
    set hadra::loop::rows {}
    set hadra::loop::evaluated 0
    set hadra::loop::calls 0
    set hadra::loop::budget 5
    set hadra::loop::log_path [file join $folder log.csv]
} -body {
    set groups [hadra::loop::groups hadra_xor2_1]
    set settings [hadra::loop::settings hadra_xor2_1]
    set widths [lmap group [dict keys $groups] {dict get $settings start $group}]
    lset widths 0 0.48
    set value [hadra::loop::objective all_pfet_01v8 {} $groups $settings $folder 1 {*}$widths]
    list $value [dict get [lindex $hadra::loop::rows 0] j_fj_ns]
} -cleanup {
    rename hadra::loop::run_jobs stand_in_jobs
    rename saved_run_jobs hadra::loop::run_jobs
    file delete -force $folder
} -result {1e30 inf}

test loop-5.3 {a point already in the log is not measured again} -setup {
    set folder [scratch loop-memo]
    rename hadra::loop::run_jobs saved_run_jobs
    rename stand_in_jobs hadra::loop::run_jobs
    set hadra::loop::cell hadra_xor2_1
    set hadra::loop::rows {}
    set hadra::loop::evaluated 0
    set hadra::loop::calls 0
    set hadra::loop::budget 5
    set hadra::loop::log_path [file join $folder log.csv]
} -body {
    set groups [hadra::loop::groups hadra_xor2_1]
    set settings [hadra::loop::settings hadra_xor2_1]
    set widths [lmap group [dict keys $groups] {dict get $settings start $group}]
    set first [hadra::loop::objective all_pfet_01v8 {} $groups $settings $folder 1 {*}$widths]
    set again [hadra::loop::objective all_pfet_01v8 {} $groups $settings $folder 1 {*}[lmap w $widths {expr {$w + 0.001}}]]
    list [expr {$first == $again}] $hadra::loop::evaluated [llength $hadra::loop::rows]
} -cleanup {
    rename hadra::loop::run_jobs stand_in_jobs
    rename saved_run_jobs hadra::loop::run_jobs
    file delete -force $folder
} -result {1 1 1}

test loop-5.4 {the search stops with an error the loop catches once the count is spent} -setup {
    set folder [scratch loop-spent]
    rename hadra::loop::run_jobs saved_run_jobs
    rename stand_in_jobs hadra::loop::run_jobs
    set hadra::loop::cell hadra_xor2_1
    set hadra::loop::rows {}
    set hadra::loop::evaluated 0
    set hadra::loop::calls 0
    set hadra::loop::budget 1
    set hadra::loop::log_path [file join $folder log.csv]
} -body {
    set groups [hadra::loop::groups hadra_xor2_1]
    set settings [hadra::loop::settings hadra_xor2_1]
    set widths [lmap group [dict keys $groups] {dict get $settings start $group}]
    hadra::loop::objective all_pfet_01v8 {} $groups $settings $folder 1 {*}$widths
    set code [catch {hadra::loop::objective all_pfet_01v8 {} $groups $settings $folder 1 \
        {*}[lreplace $widths 1 1 0.44]} message options]
    list $code [dict get $options -errorcode] $message
} -cleanup {
    rename hadra::loop::run_jobs stand_in_jobs
    rename saved_run_jobs hadra::loop::run_jobs
    file delete -force $folder
} -result {1 {HADRA LOOP SPENT} {loop: 1 candidates evaluated}}

# Return J = 100 for every candidate, 0.5 fJ at 200 ns without leakage,
# so that the descent stops at once
proc flat_jobs {cell jobs settings workers} {
    lmap job $jobs {
        lassign $job folder pattern sizes
        dict create vector [hadra::loop::vector_text $sizes] flavours [hadra::loop::flavour_text $sizes] \
            area_um2 12.512 delay_ns 200 energy_fj 0.5 input_fj 0.2 leakage_pw 0.0 nm_tt_v 0.15 nm_ss_v 0.18 \
            full_rail pass j_fj_ns 100.0 feasible yes reason ""
    }
}

test loop-5.5 {a descent that stops before the count starts again, and ends when a restart adds nothing} -setup {
    set folder [scratch loop-restart]
    rename hadra::loop::run_jobs saved_run_jobs
    rename flat_jobs hadra::loop::run_jobs
    set hadra::loop::cell hadra_xor2_1
    set hadra::loop::rows {}
    set hadra::loop::evaluated 0
    set hadra::loop::calls 0
    set hadra::loop::budget 25
    set hadra::loop::log_path [file join $folder log.csv]
    expr {srand(1)}
} -body {
    set groups [hadra::loop::groups hadra_xor2_1]
    set output [capture {hadra::loop::search all_pfet_01v8 {} $groups [hadra::loop::settings hadra_xor2_1] $folder 1}]
    set rows [hadra::loop::read_log [file join $folder log.csv]]
    set refused [lmap row $rows {hadra::loop::refusal $groups [hadra::loop::row_sizes $row]}]
    # with every J equal each restart is from the start again, whose 20
    # signed vertices are all that a restart can add, so the search ends
    # at 21 rows when a restart finds nothing new
    list [regexp {round 1 stopped \(ok\)} $output] [regexp {round 2 stopped} $output] \
        [regexp {stopped \(ok\) after 0 new candidates} $output] [llength $rows] [lsort -unique $refused]
} -cleanup {
    rename hadra::loop::run_jobs flat_jobs
    rename saved_run_jobs hadra::loop::run_jobs
    file delete -force $folder
} -result {1 1 1 21 {{}}}

# pin delay against the Liberty
#
# Each case puts one arc at a given ratio to the typical Liberty's table
# of hadra_xor2_1 at a pin slew of 30 ns, unless given, and 4 fF.
set library [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]]
proc liberty_arc {library ratio {edge rise} {slew 30.0}} {
    foreach table [hadra::liberty::delay_tables $library hadra_xor2_1] {
        if {[dict get $table related] eq "A" && [dict get $table sense] eq "positive_unate" \
                && [dict get $table edge] eq $edge} {
            set delay [hadra::liberty::table_at [dict get $table table] $slew 0.004]
        }
    }
    return [dict create name {A to X with B=0} arc {A X {B 0} positive} edge $edge \
        delay_ns 250.0 pin_delay_ns [expr {$ratio * $delay}] pin_slew_ns $slew slew_ns 100.0]
}

test loop-6.1 {a pin delay 4.9 % over the Liberty passes} -body {
    llength [hadra::loop::liberty_check $library hadra_xor2_1 [list [liberty_arc $library 1.049]]]
} -result 1

test loop-6.2 {a pin delay 5.1 % over the Liberty fails} -body {
    hadra::loop::liberty_check $library hadra_xor2_1 [list [liberty_arc $library 1.051]]
} -returnCodes error -match glob -result {*off the Liberty by more than 5 %*+5.10 %*}

test loop-6.3 {a pin delay 5.1 % under the Liberty fails} -body {
    hadra::loop::liberty_check $library hadra_xor2_1 [list [liberty_arc $library 0.949]]
} -returnCodes error -match glob -result {*off the Liberty by more than 5 %*-5.10 %*}

test loop-6.4 {the slower of two instances of a group is held, slower first} -body {
    hadra::loop::liberty_check $library hadra_xor2_1 [list [liberty_arc $library 1.08] [liberty_arc $library 1.0]]
} -returnCodes error -match glob -result {*+8.00 %*}

test loop-6.5 {the slower of two instances of a group is held, slower last} -body {
    hadra::loop::liberty_check $library hadra_xor2_1 [list [liberty_arc $library 1.0] [liberty_arc $library 1.08]]
} -returnCodes error -match glob -result {*+8.00 %*}

test loop-6.6 {a fall held to the rise table would be off} -body {
    set arc [dict replace [liberty_arc $library 1.0 rise] edge fall]
    hadra::loop::liberty_check $library hadra_xor2_1 [list $arc]
} -returnCodes error -match glob -result {*off the Liberty*}

test loop-6.7 {a cell that the Liberty lacks fails} -body {
    hadra::loop::liberty_check $library nokit_cell [list [liberty_arc $library 1.0]]
} -returnCodes error -match glob -result {*nokit_cell*}

test loop-6.8 {no arcs fail} -body {
    hadra::loop::liberty_check $library hadra_xor2_1 {}
} -returnCodes error -result {loop: no arcs to hold to the Liberty of hadra_xor2_1}

# Return the first slew of the table that liberty_arc reads
proc first_slew {library} {
    foreach table [hadra::liberty::delay_tables $library hadra_xor2_1] {
        if {[dict get $table related] eq "A" && [dict get $table sense] eq "positive_unate" \
                && [dict get $table edge] eq "rise"} {
            return [lindex [dict get $table table index_1] 0]
        }
    }
}

test loop-6.9 {a pin slew 0.1 ns under the table's first slew has no Liberty figure and fails} -body {
    set arc [dict replace [liberty_arc $library 1.0] pin_slew_ns [expr {[first_slew $library] - 0.1}]]
    hadra::loop::liberty_check $library hadra_xor2_1 [list $arc]
} -returnCodes error -match glob -result {*off the Liberty by more than 5 %*no Liberty figure (liberty: index_1 value * lies outside the table's range *}

test loop-6.10 {a pin slew on the table's first slew is compared} -body {
    set arc [liberty_arc $library 1.0 rise [first_slew $library]]
    set offset [lindex [hadra::loop::liberty_offsets $library hadra_xor2_1 [list $arc]] 0]
    list [dict exists $offset outside] [string is double -strict [dict get $offset offset]] \
        [hadra::loop::off_liberty $offset]
} -result {0 1 0}

test loop-6.11 {an out-of-range group fails beside a group within tolerance, in either order} -body {
    set inside [liberty_arc $library 1.0]
    set outside [dict replace [liberty_arc $library 1.0 fall] pin_slew_ns [expr {[first_slew $library] - 0.1}]]
    lmap arcs [list [list $inside $outside] [list $outside $inside]] {
        lmap offset [hadra::loop::liberty_offsets $library hadra_xor2_1 $arcs] {
            list [dict get $offset edge] [hadra::loop::off_liberty $offset]
        }
    }
} -result {{{rise 0} {fall 1}} {{fall 1} {rise 0}}}

# CDL widths
test loop-7.1 {every committed CDL holds the widths, models and lengths of its sizes.tcl} -body {
    set stale {}
    foreach cell [cell_names $root] {
        set channel [open [file join $root cells $cell $cell.cdl] r]
        set text [read -nonewline $channel]
        close $channel
        set sizes [hadra::apply::read_sizes [file join $root cells $cell sizes.tcl]]
        if {[hadra::apply::rewrite $text $sizes $cell.cdl] ne $text} {
            lappend stale $cell
        }
    }
    set stale
} -result {}

test loop-7.2 {a pfet_01v8_lvt group gets its model and 0.35 um length} -body {
    hadra::apply::rewrite "Xp_a Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15" \
        {p_a {w 0.42 flavour pfet_01v8_lvt}} case
} -result {Xp_a Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35}

test loop-7.3 {a group without a device line fails} -body {
    hadra::apply::rewrite "Xn_a Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" \
        {n_a {w 0.46} n_b {w 0.46}} case
} -returnCodes error -result {apply: case has no device line for group n_b}

test loop-7.4 {a device line whose group is not in the vector fails} -body {
    hadra::apply::rewrite "Xn_c Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" \
        {n_a {w 0.46}} case
} -returnCodes error -result {apply: case:1: group n_c is not in the width vector}

test loop-7.5 {an nfet with a pull-up flavour fails} -body {
    hadra::apply::rewrite "Xn_a Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" \
        {n_a {w 0.46 flavour pfet_01v8_lvt}} case
} -returnCodes error -result {apply: group n_a is an nfet and takes no pull-up flavour}

test loop-7.6 {a device line that cannot be read fails} -body {
    hadra::apply::rewrite "Xn_a Y A sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15" {n_a {w 0.46}} case
} -returnCodes error -match glob -result {apply: case:1: cannot read device line*}

test loop-7.7 {a sizes file that sets no vector fails} -body {
    hadra::apply::read_sizes [file join $root tests cases novar_sizes.tcl]
} -returnCodes error -match glob -result {apply: *novar_sizes.tcl sets no width vector}

# re-simulation with a stand-in measurement
#
# The stand-in scales the figures of row 1 of least_first.csv (D 220 ns,
# E 1.3 fJ, input 0.4 fJ, P 4.4 pW, J 290.259 fJ ns) and works its J out
# from them. A scale left out is 1, and a figure scaled by "none" is
# missing.
proc resim_with {scales sizes} {
    set figures [dict create delay_ns 220.0 energy_fj 1.3 input_fj 0.4 leakage_pw 4.4]
    dict for {column scale} $scales {
        if {$scale eq "none"} {
            dict unset figures $column
        } else {
            dict set figures $column [expr {[dict get $figures $column] * $scale}]
        }
    }
    set j 290.259
    if {[dict exists $figures leakage_pw]} {
        set j [hadra::sizing::objective [dict get $figures delay_ns] [expr {[dict get $figures energy_fj] * 1e-15}] \
            [expr {[dict get $figures leakage_pw] * 1e-12}]]
    }
    rename hadra::loop::evaluate saved_evaluate
    proc hadra::loop::evaluate {cell folder sizes settings} [list return \
        [dict merge $figures [dict create feasible yes j_fj_ns $j arcs {}]]]
    try {
        hadra::loop::resim hadra_xor2_1 [list --log [file join $::cases least_first.csv] \
            --sizes [file join $::cases $sizes]]
    } finally {
        rename hadra::loop::evaluate {}
        rename saved_evaluate hadra::loop::evaluate
    }
}

test loop-8.1 {energies and leakage 1.9 % over the logged ones pass} -body {
    resim_with {energy_fj 1.019 input_fj 1.019 leakage_pw 1.019} resim_sizes.tcl
} -result {}

test loop-8.12 {a delay, input energy and leakage 1.9 % under the logged ones pass} -body {
    resim_with {delay_ns 0.981 input_fj 0.981 leakage_pw 0.981} resim_sizes.tcl
} -result {}

test loop-8.2 {a switching energy 2.15 % over moves J 2.1 % and fails} -body {
    resim_with {energy_fj 1.0215} resim_sizes.tcl
} -returnCodes error -result {loop: hadra_xor2_1 moved from row 1 by more than 2 %: J +2.12 %, switching energy +2.15 %}

test loop-8.3 {a switching energy 2.15 % under moves J 2.1 % and fails} -body {
    resim_with {energy_fj 0.9785} resim_sizes.tcl
} -returnCodes error -result {loop: hadra_xor2_1 moved from row 1 by more than 2 %: J -2.12 %, switching energy -2.15 %}

test loop-8.7 {a delay 10 % over with the energy 9.1 % under holds J and fails} -body {
    resim_with {delay_ns 1.10 energy_fj 0.909} resim_sizes.tcl
} -returnCodes error -result {loop: hadra_xor2_1 moved from row 1 by more than 2 %: worst delay +10.00 %, switching energy -9.10 %}

test loop-8.8 {an input inverters' energy 2.1 % over fails} -body {
    resim_with {input_fj 1.021} resim_sizes.tcl
} -returnCodes error -result {loop: hadra_xor2_1 moved from row 1 by more than 2 %: input inverters' energy +2.10 %}

test loop-8.9 {a leakage 2.1 % under fails} -body {
    resim_with {leakage_pw 0.979} resim_sizes.tcl
} -returnCodes error -result {loop: hadra_xor2_1 moved from row 1 by more than 2 %: leakage -2.10 %}

test loop-8.10 {a delay 2.1 % over fails} -body {
    resim_with {delay_ns 1.021} resim_sizes.tcl
} -returnCodes error -match glob -result {loop: hadra_xor2_1 moved from row 1 by more than 2 %: J +2.* %, worst delay +2.10 %}

test loop-8.11 {a measurement without a leakage fails} -body {
    resim_with {leakage_pw none} resim_sizes.tcl
} -returnCodes error -result {loop: the measurement of hadra_xor2_1 gives no leakage}

test loop-8.4 {a committed vector other than its row's fails} -body {
    resim_with {} resim_other_sizes.tcl
} -returnCodes error -match glob -result {loop: *resim_other_sizes.tcl differs from row 1 of *least_first.csv}

test loop-8.5 {a committed vector that names no row fails} -body {
    resim_with {} resim_no_row.tcl
} -returnCodes error -match glob -result {loop: *resim_no_row.tcl names no log row}

test loop-8.6 {a committed vector of an infeasible row fails} -body {
    resim_with {} resim_infeasible_row.tcl
} -returnCodes error -match glob -result {loop: row 3 of *least_first.csv is not feasible}

# load slopes against the weaker cell
#
# The stand-in drive bench gives each corner's slopes from a table.
proc drive_with {slopes} {
    rename hadra::sizing::slopes saved_slopes
    proc hadra::sizing::slopes {folder model netlist corner} "dict get [list $slopes] \$corner"
    try {
        set weaker {tt {slope_rise_ns_per_ff 20.0 slope_fall_ns_per_ff 10.0}
            ss {slope_rise_ns_per_ff 2000.0 slope_fall_ns_per_ff 1000.0}}
        hadra::loop::drive_ratio /tmp {} {} weaker $weaker
    } finally {
        rename hadra::sizing::slopes {}
        rename saved_slopes hadra::sizing::slopes
    }
}

test loop-9.1 {the worst ratio is the rise at tt when it leads} -body {
    dict get [drive_with {tt {slope_rise_ns_per_ff 9.0 slope_fall_ns_per_ff 4.0}
        ss {slope_rise_ns_per_ff 800.0 slope_fall_ns_per_ff 400.0}}] text
} -result {rise slope 9 ns/fF at tt is 0.450 of weaker's 20 ns/fF}

test loop-9.2 {the worst ratio is the fall at ss when it leads} -body {
    dict get [drive_with {tt {slope_rise_ns_per_ff 8.0 slope_fall_ns_per_ff 4.0}
        ss {slope_rise_ns_per_ff 800.0 slope_fall_ns_per_ff 480.0}}] text
} -result {fall slope 480 ns/fF at ss is 0.480 of weaker's 1000 ns/fF}

test loop-9.3 {the ratio of each edge is taken against the weaker cell's same edge} -body {
    format %.3f [dict get [drive_with {tt {slope_rise_ns_per_ff 2.0 slope_fall_ns_per_ff 5.01}
        ss {slope_rise_ns_per_ff 200.0 slope_fall_ns_per_ff 100.0}}] worst]
} -result 0.501

# settings
test loop-10.1 {settings with four flavour patterns fail} -body {
    hadra::loop::settings case [file join $cases settings_four_patterns.tcl]
} -returnCodes error -match glob -result {*names 4 flavour patterns, not one to three}

test loop-10.2 {settings without a count fail} -body {
    hadra::loop::settings case [file join $cases settings_no_count.tcl]
} -returnCodes error -match glob -result {*settings_no_count.tcl has no count}

test loop-10.3 {settings with a count of zero fail} -body {
    hadra::loop::settings case [file join $cases settings_zero_count.tcl]
} -returnCodes error -match glob -result {*count '0' is not a positive whole number}

test loop-10.4 {every sized cell's start lies inside its bounds} -body {
    set outside {}
    foreach path [glob -directory [file join $root sizing] hadra_*.tcl] {
        set cell [file rootname [file tail $path]]
        set settings [hadra::loop::settings $cell]
        set groups [hadra::loop::groups $cell]
        set sizes [hadra::loop::vector $groups [lmap group [dict keys $groups] {dict get $settings start $group}] {}]
        set reason [hadra::loop::refusal $groups $sizes]
        if {$reason ne ""} {
            lappend outside "$cell: $reason"
        }
    }
    set outside
} -result {}

# bench figures from measures
#
# Each case gives the two edges of one arc of hadra_xor2_1 a set of
# measures as ngspice prints them, in s, C and A.
set bench_model [hadra::function::cell_model $root hadra_xor2_1 test]
set bench_instances [lrange [hadra::function::edges $bench_model [hadra::function::arcs $bench_model] test] 0 1]

proc bench_values {args} {
    set values [dict create]
    foreach instance $::bench_instances {
        set tag [dict get $instance tag]
        set rise [expr {[dict get $instance edge] eq "rise"}]
        foreach {key value} {d 200e-9 p 150e-9 ps 30e-9 s 100e-9 q -4e-15 ie -1e-12 qv -1e-15 iv -1e-12} {
            dict set values ${key}_$tag $value
        }
        dict set values vb_${tag}_0 [expr {$rise ? 0.0 : 0.5}]
        dict set values ve_${tag}_0 [expr {$rise ? 0.5 : 0.0}]
    }
    return [dict merge $values $args]
}

proc bench_reduce {args} {
    hadra::sizing::reduce [bench_values {*}$args] $::bench_instances 0.5
}

test loop-11.1 {energy is the charge of both supplies less their standing current, by hand} -body {
    # 0.5 V x (4 fC - 1 pA x 4999.5 ns) + 0.5 V x (1 fC - 1 pA x 4999.5 ns)
    # = 1.9975 + 0.4975 fJ
    set result [bench_reduce]
    list [format %.4f [expr {[dict get $result energy_j] * 1e15}]] \
        [format %.4f [expr {[dict get $result input_j] * 1e15}]]
} -result {2.4950 0.4975}

test loop-11.2 {the worst delay is the greater, rise first} -body {
    dict get [bench_reduce d_0_rise 210e-9] delay_ns
} -result 210.0

test loop-11.3 {the worst delay is the greater, fall first} -body {
    dict get [bench_reduce d_0_fall 210e-9] delay_ns
} -result 210.0

test loop-11.4 {an output 0.051 V off its rail before the edge fails} -body {
    bench_reduce vb_0_rise_0 0.051
} -returnCodes error -match glob -result {sizing: arc A to X with B=0 (rise) has X at 0.051 V before the edge*}

test loop-11.5 {an output 0.049 V off its rail at the end passes} -body {
    dict get [bench_reduce ve_0_rise_0 0.451] delay_ns
} -result 200.0

test loop-11.6 {an edge with its slew just over a fifth of the window fails} -body {
    bench_reduce d_0_rise 900.1e-9
} -returnCodes error -match glob -result {*(rise) takes 1000 ns with its slew, over a fifth of the 5000 ns window}

test loop-11.9 {an edge with its slew just under a fifth of the window passes} -body {
    dict get [bench_reduce d_0_rise 899.9e-9] delay_ns
} -result 899.9

test loop-11.7 {a missing measure fails} -body {
    set values [bench_values]
    dict unset values p_0_fall
    hadra::sizing::reduce $values $::bench_instances 0.5
} -returnCodes error -result {sizing: measure p_0_fall is missing from the ngspice output}

test loop-11.8 {a delay at zero fails} -body {
    bench_reduce s_0_fall 0
} -returnCodes error -match glob -result {*not above zero}

test loop-10.5 {the area cap and the noise floor come from the specification} -body {
    list [hadra::loop::area_cap hadra_xor2_1] [hadra::loop::area_cap hadra_xor2_2] [hadra::loop::noise_floor hadra_xor2_1]
} -result {12.517 22.527 0.10}

test loop-10.6 {a cell that the specification does not name fails} -body {
    hadra::loop::area_cap nokit_cell
} -returnCodes error -result {loop: the specification gives no max for nokit_cell.area_um2}

test loop-10.7 {missing settings fail} -body {
    hadra::loop::settings nokit_cell
} -returnCodes error -match glob -result {loop: cannot read loop settings *sizing/nokit_cell.tcl}

cleanupTests
