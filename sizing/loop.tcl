# Sizing loop

package require csv
package require math::optimize

set hadra_loop_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $hadra_loop_root sizing bench.tcl]
source [file join $hadra_loop_root sizing apply.tcl]
source [file join $hadra_loop_root layout painter.tcl]

namespace eval hadra::loop {
    variable root $::hadra_loop_root
    variable grid 0.01
    variable penalty 1e30
    variable columns {index pattern vector flavours area_um2 delay_ns pin_delay_ns energy_fj
        input_fj leakage_pw nm_tt_v nm_ss_v full_rail drive_ratio j_fj_ns feasible reason}
    variable numbers {area_um2 delay_ns pin_delay_ns energy_fj input_fj leakage_pw nm_tt_v
        nm_ss_v drive_ratio}
    variable drive_ratio_max 0.5
    variable resim_tolerance 0.02
    variable liberty_tolerance 0.05
    variable call_factor 20

    # Each figure of the log has six significant digits, so a J worked out
    # from a row's delay, energy and leakage lies within about 2e-5 of the
    # J written beside them.
    variable j_rounding 3e-5

    # state of one run
    variable cell ""
    variable rows {}
    variable evaluated 0
    variable calls 0
    variable budget 0
    variable processes 0
}

# Settings

# Read a cell's loop settings from sizing/CELL.tcl
#
# Returns a dict of start (a width of every group), patterns (a dict of
# name to the groups that take pfet_01v8_lvt), count, seed, short_count
# (the count of the trial run in the tests), reference (a weaker cell
# whose load slopes bound this one's, or empty) and core_s (the measured
# cost of one candidate).
proc hadra::loop::settings {cell {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root sizing $cell.tcl]
    }
    set settings [hadra::apply::read_variable $path loop "loop settings" loop]
    foreach key {start patterns count seed short_count reference core_s} {
        if {![dict exists $settings $key]} {
            error "loop: $path has no $key"
        }
    }
    foreach key {count seed short_count} {
        if {![string is integer -strict [dict get $settings $key]] || [dict get $settings $key] < 1} {
            error "loop: $path: $key '[dict get $settings $key]' is not a positive whole number"
        }
    }
    if {[dict size [dict get $settings patterns]] < 1 || [dict size [dict get $settings patterns]] > 3} {
        error "loop: $path names [dict size [dict get $settings patterns]] flavour patterns, not one to three"
    }
    return $settings
}

# Return the device groups that a cell's generator draws
#
# Each is {row n|p fingers N}. The generator is read in an interpreter of
# its own, since every generator defines the same procedures.
proc hadra::loop::groups {cell} {
    variable root
    set generator [file join $root cells $cell $cell.tcl]
    if {![file readable $generator]} {
        error "loop: cannot read generator $generator"
    }
    set reader [interp create]
    try {
        $reader eval [list source $generator]
        if {[catch {$reader eval cell_groups} groups]} {
            error "loop: $generator states no device groups: $groups"
        }
    } finally {
        interp delete $reader
    }
    dict for {group info} $groups {
        if {![dict exists $info fingers] || ![string is integer -strict [dict get $info fingers]] \
                || [dict get $info fingers] < 1} {
            error "loop: $generator states no finger count for group $group"
        }
        if {[dict get $info row] ni {n p}} {
            error "loop: $generator puts group $group in row '[dict get $info row]'"
        }
    }
    return $groups
}

# Return the bounds of one group on the grid
#
# n fingers give n x 0.42 um to n x the finger limit, rounded inward. A
# group folds into n fingers only above n - 1 times the limit, so that
# raises the lower bound where it is the greater (two pfet fingers start
# at 1.01 um, not 0.84 um).
proc hadra::loop::bounds {info} {
    variable grid
    set n [dict get $info fingers]
    set limit [expr {[dict get $info row] eq "n" ? $::hadra::rules::nfet_max : $::hadra::rules::pfet_max}]
    set least [expr {max($n * $::hadra::rules::finger_min, ($n - 1) * $limit + 1e-3)}]
    set low [expr {ceil($least / $grid - 1e-6) * $grid}]
    set high [expr {floor($n * $limit / $grid + 1e-6) * $grid}]
    return [list [format %.2f $low] [format %.2f $high]]
}

# Return the bound that follows a figure's line in the specification
proc hadra::loop::limit {figure key} {
    variable root
    set path [file join $root signoff hadra.limits.toml]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern "figure\\s*=\\s*\"[string map {. \\.} $figure]\"\\s*\n\\s*$key\\s*=\\s*(\\S+)"
    if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
        error "loop: the specification gives no $key for $figure"
    }
    return $value
}

# Return the area cap of a cell from the specification's goals
proc hadra::loop::area_cap {cell} {
    return [limit $cell.area_um2 max]
}

# Return the least noise margin that the specification allows a cell
proc hadra::loop::noise_floor {cell} {
    return [limit supply_[string range $cell [string length hadra_] end].nm_v min]
}

# Vectors

# Build a width vector from widths in group order and a pattern's groups
proc hadra::loop::vector {groups widths lvt} {
    set sizes [dict create]
    foreach group [dict keys $groups] w $widths {
        set entry [dict create w [format %.2f $w]]
        if {[dict get $groups $group row] eq "p"} {
            dict set entry flavour [expr {$group in $lvt ? "pfet_01v8_lvt" : "pfet_01v8"}]
        }
        dict set sizes $group $entry
    }
    return $sizes
}

# Check a width vector before anything is painted
#
# Each group must fold into the fingers that its generator draws, every
# finger from the model bin to the painter's limit, and lie within its
# bounds. Returns an empty string or the reason for the refusal.
proc hadra::loop::refusal {groups sizes} {
    if {[catch {hadra::plan $groups $sizes} message]} {
        return [string map {"hadra: " ""} $message]
    }
    dict for {group info} $groups {
        lassign [bounds $info] low high
        set w [dict get $sizes $group w]
        if {$w < $low - 1e-6 || $w > $high + 1e-6} {
            return "group $group at $w um lies outside its bounds, $low to $high um"
        }
    }
    return ""
}

# Return the text of a vector's widths and flavours for the log
proc hadra::loop::vector_text {sizes} {
    return [join [lmap {group entry} $sizes {format %s=%s $group [dict get $entry w]}]]
}

proc hadra::loop::flavour_text {sizes} {
    set parts {}
    dict for {group entry} $sizes {
        if {[dict exists $entry flavour]} {
            lappend parts $group=[dict get $entry flavour]
        }
    }
    return [join $parts]
}

# Write a width vector as a sizes file, with its log row when given
proc hadra::loop::write_sizes {path cell sizes comment {row ""}} {
    set lines [list "# $cell width vector" {*}[lmap line $comment {string cat "# " $line}] "set sizes \{"]
    dict for {group entry} $sizes {
        lappend lines "    $group \{$entry\}"
    }
    lappend lines "\}"
    if {$row ne ""} {
        lappend lines "set log_row $row"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Candidates

# Measure one candidate in its folder
#
# Returns a dict of the log's fields other than index and pattern. A
# refused vector, a candidate over the cap and any tool's failure give an
# infeasible result with the reason, never an error.
proc hadra::loop::evaluate {cell folder sizes settings} {
    variable root
    set result [dict create vector [vector_text $sizes] flavours [flavour_text $sizes] \
        full_rail "" j_fj_ns inf feasible no]
    set groups [groups $cell]

    # check the vector
    set reason [refusal $groups $sizes]
    if {$reason ne ""} {
        return [dict replace $result reason "vector: $reason"]
    }

    # paint
    file delete -force $folder
    file mkdir $folder
    set sizes_path [file join $folder sizes.tcl]
    write_sizes $sizes_path $cell $sizes [list "Candidate of sizing/loop.tcl"]
    if {[catch {exec [file join $root layout paint.sh] $cell $folder $sizes_path 2>@1} message]} {
        return [dict replace $result reason "paint: [last_line $message]"]
    }
    if {[catch {hadra::char::area [file join $folder lef $cell.lef] $cell} area]} {
        return [dict replace $result reason "paint: $area"]
    }
    dict set result area_um2 $area
    set reason [area_reason $area [area_cap $cell]]
    if {$reason ne ""} {
        return [dict replace $result reason $reason]
    }

    # write the CDL and extract against it
    if {[catch {hadra::apply::write_cdl $root $cell $sizes [file join $folder $cell $cell.cdl]} message]} {
        return [dict replace $result reason "apply: $message"]
    }
    set here [pwd]
    cd $root
    set failed [catch {exec signoff extract signoff/hadra.toml $cell \
        -D layout_dir=[file join $folder gds] -D cdl_dir=$folder \
        --to $folder --out [file join $folder extract] 2>@1} message]
    cd $here
    set netlist [file join $folder $cell.spice]
    if {$failed || ![file isfile $netlist]} {
        return [dict replace $result reason "extract: [last_line $message]"]
    }

    # simulate
    set model [hadra::function::cell_model $root $cell loop]
    foreach {stage script} {
        tt {hadra::sizing::typical [file join $folder tt] $model $netlist}
        ss {hadra::sizing::slow_noise [file join $folder ss] $model $netlist}
        rail {hadra::sizing::full_rail [file join $folder rail] $model $netlist}
    } {
        if {[catch $script figures($stage)]} {
            return [dict replace $result reason "$stage: $figures($stage)"]
        }
    }
    set pin_delay [tcl::mathfunc::max {*}[lmap arc [dict get $figures(tt) arcs] {dict get $arc pin_delay_ns}]]
    dict set result delay_ns [dict get $figures(tt) delay_ns]
    dict set result pin_delay_ns $pin_delay
    dict set result energy_fj [expr {[dict get $figures(tt) energy_j] * 1e15}]
    dict set result input_fj [expr {[dict get $figures(tt) input_j] * 1e15}]
    dict set result leakage_pw [expr {[dict get $figures(tt) leakage_w] * 1e12}]
    dict set result leakage_states [dict get $figures(tt) leakage_states]
    dict set result nm_tt_v [dict get $figures(tt) nm_v]
    dict set result nm_ss_v $figures(ss)
    dict set result full_rail [expr {[llength [dict get $figures(rail) misses]] ? "fail" : "pass"}]
    dict set result arcs [dict get $figures(tt) arcs]

    # drive against the weaker cell
    set reference [dict get $settings reference]
    if {$reference ne ""} {
        if {[catch {
            if {[dict exists $settings reference_slopes]} {
                set weaker [dict get $settings reference_slopes]
            } else {
                set weaker [reference_slopes $reference [file join $folder reference]]
            }
            drive_ratio $folder $model $netlist $reference $weaker
        } ratio]} {
            return [dict replace $result reason "drive: $ratio"]
        }
        dict set result drive_ratio [dict get $ratio worst]
    }

    # judge
    set reason [noise_reason $result [noise_floor $cell]]
    if {$reason ne ""} {
        return [dict replace $result reason $reason]
    }
    if {[llength [dict get $figures(rail) misses]]} {
        return [dict replace $result reason "full rail: [join [dict get $figures(rail) misses] {; }]"]
    }
    if {$reference ne "" && [dict get $ratio worst] > $::hadra::loop::drive_ratio_max} {
        return [dict replace $result reason [format "drive: %s, over %g" [dict get $ratio text] \
            $::hadra::loop::drive_ratio_max]]
    }
    set j [hadra::sizing::objective [dict get $result delay_ns] [dict get $figures(tt) energy_j] \
        [dict get $figures(tt) leakage_w]]
    return [dict replace $result j_fj_ns $j feasible yes reason ""]
}

# Return why an area is over the cap, or an empty string
proc hadra::loop::area_reason {area cap} {
    if {$area > $cap + 1e-9} {
        return [format "area: %.3f um2 over the %.3f um2 cap" $area $cap]
    }
    return ""
}

# Return why the least noise margin of tt and ss is under the floor
#
# result holds nm_tt_v and nm_ss_v. Returns an empty string when both
# margins reach the floor.
proc hadra::loop::noise_reason {result floor} {
    set least ""
    foreach corner {tt ss} {
        set margin [dict get $result nm_${corner}_v]
        if {![string is double -strict $margin]} {
            error "loop: noise margin '$margin' at $corner is not a number"
        }
        if {$least eq "" || $margin < [lindex $least 0]} {
            set least [list $margin $corner]
        }
    }
    lassign $least margin corner
    if {$margin < $floor} {
        return [format "noise: %.3f V at %s, under the %.2f V floor" $margin $corner $floor]
    }
    return ""
}

# Return the last line of a tool's message
proc hadra::loop::last_line {text} {
    set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] ""]
    return [string trim [lindex $lines end]]
}

# Measure the load slopes of a weaker cell on its committed width vector
#
# Returns a dict of tt and ss, each the drive bench's figures.
proc hadra::loop::reference_slopes {reference folder} {
    variable root
    file delete -force $folder
    file mkdir $folder
    exec [file join $root layout paint.sh] $reference $folder 2>@1
    set here [pwd]
    cd $root
    try {
        exec signoff extract signoff/hadra.toml $reference -D layout_dir=[file join $folder gds] \
            --to $folder --out [file join $folder extract] 2>@1
    } finally {
        cd $here
    }
    set model [hadra::function::cell_model $root $reference loop]
    set slopes [dict create]
    foreach corner {tt ss} {
        dict set slopes $corner [hadra::sizing::slopes [file join $folder drive_$corner] \
            $model [file join $folder $reference.spice] $corner]
    }
    return $slopes
}

# Return the ratio of a candidate's load slopes to the weaker cell's
#
# Both edges at tt and ss. Returns a dict of worst (the greatest ratio)
# and text (what sets it).
proc hadra::loop::drive_ratio {folder model netlist reference weaker} {
    set worst 0.0
    set text ""
    foreach corner {tt ss} {
        set own [hadra::sizing::slopes [file join $folder drive_$corner] $model $netlist $corner]
        foreach edge {rise fall} {
            set key slope_${edge}_ns_per_ff
            set ratio [expr {[dict get $own $key] / [dict get $weaker $corner $key]}]
            if {$ratio > $worst} {
                set worst $ratio
                set text [format "%s slope %.4g ns/fF at %s is %.3f of %s's %.4g ns/fF" $edge \
                    [dict get $own $key] $corner $ratio $reference [dict get $weaker $corner $key]]
            }
        }
    }
    return [dict create worst $worst text $text]
}

# Log

# Format one log row from an index, a pattern and a result
proc hadra::loop::row {index pattern result} {
    variable columns
    variable numbers
    set row [dict create index $index pattern $pattern]
    foreach column [lrange $columns 2 end] {
        set value [expr {[dict exists $result $column] ? [dict get $result $column] : ""}]
        if {$column in $numbers && $value ne ""} {
            set value [format %.6g $value]
        } elseif {$column eq "j_fj_ns" && $value ne "inf"} {
            set value [format %.6g $value]
        } elseif {$column eq "reason"} {
            # keep a tool's message on one line of the log
            set value [regsub -all {\s+} [string trim $value] " "]
            if {[string length $value] > 400} {
                set value "[string range $value 0 396]..."
            }
        }
        dict set row $column $value
    }
    return $row
}

# Write the whole log
proc hadra::loop::write_log {path rows} {
    variable columns
    file mkdir [file dirname $path]
    set lines [list [csv::join $columns]]
    foreach row $rows {
        lappend lines [csv::join [lmap column $columns {dict get $row $column}]]
    }
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# Read a log and check every row
#
# A missing file, a header other than the log's, a row with the wrong
# count of fields, an index out of sequence, a figure that is not a
# number, a feasible row without a finite J, with a reason or with a J
# other than its delay, energy and leakage give, and an infeasible row
# with a finite J or without a reason all fail. So does a last line
# without its newline, which an interrupted write leaves.
proc hadra::loop::read_log {path} {
    variable columns
    variable numbers
    variable j_rounding
    if {![file isfile $path]} {
        error "loop: log $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$text eq "" || [string index $text end] ne "\n"} {
        error "loop: $path is truncated: its last line has no end"
    }
    set lines [split [string trimright $text \n] \n]
    if {[csv::split [lindex $lines 0]] ne [lrange $columns 0 end]} {
        error "loop: $path has the header '[lindex $lines 0]', not the log's"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set where "$path:$number"
        if {[catch {csv::split $line} fields] || [llength $fields] != [llength $columns]} {
            error "loop: $where holds no row of [llength $columns] fields"
        }
        set row [dict create]
        foreach column $columns value $fields {
            dict set row $column $value
        }
        if {[dict get $row index] ne [expr {$number - 1}]} {
            error "loop: $where has index '[dict get $row index]', not [expr {$number - 1}]"
        }
        foreach column $numbers {
            set value [dict get $row $column]
            if {$value ne "" && (![string is double -strict $value] || [regexp -nocase {nan|inf} $value])} {
                error "loop: $where has $column '$value', not a number"
            }
        }
        set j [dict get $row j_fj_ns]
        switch -- [dict get $row feasible] {
            yes {
                if {![string is double -strict $j] || [regexp -nocase {nan|inf} $j] || $j <= 0} {
                    error "loop: $where is feasible with J '$j'"
                }
                foreach column {delay_ns energy_fj leakage_pw nm_tt_v nm_ss_v} {
                    if {[dict get $row $column] eq ""} {
                        error "loop: $where is feasible without $column"
                    }
                }
                if {[dict get $row full_rail] ne "pass" || [dict get $row reason] ne ""} {
                    error "loop: $where is feasible with full rail '[dict get $row full_rail]' and reason '[dict get $row reason]'"
                }

                # work J out from the row's own figures
                set own [hadra::sizing::objective [dict get $row delay_ns] \
                    [expr {[dict get $row energy_fj] * 1e-15}] [expr {[dict get $row leakage_pw] * 1e-12}]]
                if {abs($j - $own) > $j_rounding * $own} {
                    error [format "loop: %s has J %s, where its delay, energy and leakage give %.6g" $where $j $own]
                }
            }
            no {
                if {$j ne "inf" || [dict get $row reason] eq ""} {
                    error "loop: $where is infeasible with J '$j' and reason '[dict get $row reason]'"
                }
            }
            default {
                error "loop: $where has feasible '[dict get $row feasible]', not yes or no"
            }
        }
        if {[dict get $row full_rail] ni {pass fail {}}} {
            error "loop: $where has full rail '[dict get $row full_rail]'"
        }
        lappend rows $row
    }
    return $rows
}

# Return the feasible row with the least J
#
# The earlier row wins a tie. A log with no feasible row fails.
proc hadra::loop::best {rows source} {
    set best ""
    foreach row $rows {
        if {[dict get $row feasible] ne "yes"} {
            continue
        }
        if {$best eq "" || [dict get $row j_fj_ns] < [dict get $best j_fj_ns]} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "loop: $source has no feasible row"
    }
    return $best
}

# Parse a log row's width vector and flavours back into a sizes dict
proc hadra::loop::row_sizes {row} {
    set sizes [dict create]
    foreach pair [dict get $row vector] {
        lassign [split $pair =] group w
        dict set sizes $group [dict create w $w]
    }
    foreach pair [dict get $row flavours] {
        lassign [split $pair =] group flavour
        if {![dict exists $sizes $group]} {
            error "loop: row [dict get $row index] gives a flavour to $group, which has no width"
        }
        dict set sizes $group flavour $flavour
    }
    return $sizes
}

# Search

# Return a key for a candidate of a pattern
proc hadra::loop::key {pattern sizes} {
    return [list $pattern [vector_text $sizes] [flavour_text $sizes]]
}

# Return the logged row of a candidate, or an empty string
proc hadra::loop::logged {pattern sizes} {
    variable rows
    set wanted [key $pattern $sizes]
    foreach row $rows {
        if {[list [dict get $row pattern] [dict get $row vector] [dict get $row flavours]] eq $wanted} {
            return $row
        }
    }
    return ""
}

# Run candidates in child processes, at most jobs at once
#
# Each job is {folder pattern sizes}. Returns the results in job order. A
# child that fails without a result gives an infeasible result with its
# last line, so that no child stops the search.
proc hadra::loop::run_jobs {cell jobs settings workers} {
    variable root
    variable running
    variable processes
    set running 0
    set queue $jobs
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $workers} {
            set queue [lassign $queue job]
            lassign $job folder pattern sizes
            file delete -force $folder
            file mkdir [file dirname $folder]
            set request $folder.request
            set channel [open $request w]
            puts $channel [list sizes $sizes settings $settings]
            close $channel
            set child [open |[list tclsh [file join $root sizing loop.tcl] evaluate $cell $folder 2>@1] r]
            fconfigure $child -blocking 0
            fileevent $child readable [list hadra::loop::child_output $child $folder]
            incr running
        }
        vwait hadra::loop::running
    }
    set results {}
    foreach job $jobs {
        lassign $job folder pattern sizes
        set answer $folder.result
        if {[file isfile $answer]} {
            set channel [open $answer r]
            set result [read $channel]
            close $channel
        } else {
            set result [dict create vector [vector_text $sizes] flavours [flavour_text $sizes] \
                j_fj_ns inf feasible no reason "evaluate: [child_message $folder]"]
        }
        incr processes [runs_in $folder]
        lappend results $result
    }
    return $results
}

# Count the ngspice runs under a folder by the log beside each deck
proc hadra::loop::runs_in {folder} {
    set count [llength [glob -nocomplain -types f -directory $folder *.sp.log]]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        incr count [runs_in $child]
    }
    return $count
}

# Keep a child's output and count it out when it ends
proc hadra::loop::child_output {channel folder} {
    variable running
    variable messages
    set text [read $channel]
    append messages($folder) $text
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message] && $message ne "child process exited abnormally"} {
            append messages($folder) "\n$message"
        }
        incr running -1
    }
}

# Return the last line that a child printed
proc hadra::loop::child_message {folder} {
    variable messages
    if {![info exists messages($folder)]} {
        return "no output"
    }
    return [last_line $messages($folder)]
}

# Evaluate new candidates and log them
#
# Candidates already in the log are not run again. Returns the logged row
# of every candidate in order.
proc hadra::loop::visit {pattern candidates settings run_folder workers} {
    variable rows
    variable evaluated
    variable budget
    variable cell
    variable log_path
    set jobs {}
    set seen {}
    foreach sizes $candidates {
        set key [key $pattern $sizes]
        if {[logged $pattern $sizes] ne "" || $key in $seen} {
            continue
        }
        if {$evaluated + [llength $jobs] >= $budget} {
            break
        }
        lappend seen $key
        lappend jobs [list [file join $run_folder c[expr {[llength $rows] + [llength $jobs] + 1}]] $pattern $sizes]
    }
    if {[llength $jobs]} {
        set results [run_jobs $cell $jobs $settings $workers]
        foreach job $jobs result $results {
            set index [expr {[llength $rows] + 1}]
            set row [row $index $pattern $result]
            lappend rows $row
            incr evaluated
            puts [format "loop: %s #%d %s: %s" $pattern $index [dict get $row vector] \
                [expr {[dict get $row feasible] eq "yes" ? "J [dict get $row j_fj_ns] fJ ns" : [dict get $row reason]}]]
        }
        write_log $log_path $rows
    }
    return [lmap sizes $candidates {logged $pattern $sizes}]
}

# Return the objective that the optimiser sees for a point
#
# Widths are snapped to the grid. An infeasible candidate gives the finite
# penalty, because tcllib's stop test fails on an infinite value. Once the
# count of evaluations is spent, the search is stopped with an error that
# the caller catches.
proc hadra::loop::objective {pattern lvt groups settings run_folder workers args} {
    variable grid
    variable penalty
    variable evaluated
    variable budget
    variable calls
    variable call_factor
    incr calls
    if {$calls > $call_factor * $budget} {
        return -code error -errorcode {HADRA LOOP SPENT} "loop: $calls calls of the optimiser"
    }
    set widths [lmap x $args {expr {round($x / $grid) * $grid}}]
    set sizes [vector $groups $widths $lvt]
    if {[logged $pattern $sizes] eq "" && $evaluated >= $budget} {
        return -code error -errorcode {HADRA LOOP SPENT} "loop: $evaluated candidates evaluated"
    }
    set row [lindex [visit $pattern [list $sizes] $settings $run_folder $workers] 0]
    if {$row eq ""} {
        return -code error -errorcode {HADRA LOOP SPENT} "loop: $evaluated candidates evaluated"
    }
    if {[dict get $row feasible] ne "yes"} {
        return $penalty
    }
    return [dict get $row j_fj_ns]
}

# Return the signed simplex steps around a start
#
# Each step is a quarter of the group's range and at least two grid
# steps, signed toward the wider side so that every vertex stays in
# bounds. sign, when not empty, is a list of +1 or -1 to try first.
proc hadra::loop::steps {groups widths {signs ""}} {
    variable grid
    set steps {}
    set k 0
    foreach group [dict keys $groups] w $widths {
        lassign [bounds [dict get $groups $group]] low high
        if {$w < $low - 1e-6 || $w > $high + 1e-6} {
            error "loop: the start of group $group at $w um lies outside its bounds, $low to $high um"
        }
        set step [expr {max(2 * $grid, round(0.25 * ($high - $low) / $grid) * $grid)}]
        set room_up [expr {$high - $w}]
        set room_down [expr {$w - $low}]
        set sign [expr {$signs eq "" ? ($room_up >= $room_down ? 1 : -1) : [lindex $signs $k]}]
        if {$sign > 0 && $room_up < $step - 1e-6} {
            set sign -1
        } elseif {$sign < 0 && $room_down < $step - 1e-6} {
            set sign 1
        }
        set room [expr {$sign > 0 ? $room_up : $room_down}]
        if {$room < 2 * $grid - 1e-6} {
            error "loop: group $group at $w um has no room for a step of two grid steps"
        }
        lappend steps [expr {$sign * min($step, floor($room / $grid + 1e-6) * $grid)}]
        incr k
    }
    return $steps
}

# Screen a pattern with pfet_01v8_lvt by one full-rail run
#
# The most favourable vector has the widest nfets and the narrowest lvt
# pull-ups. Its CDL, with each group's model and length from its flavour,
# is held to full rail at ff, sf and fs. Returns a result for the log, as
# screen_netlist does.
proc hadra::loop::screen {cell pattern lvt groups start folder} {
    variable root
    set widths {}
    foreach group [dict keys $groups] w $start {
        set info [dict get $groups $group]
        lassign [bounds $info] low high
        if {[dict get $info row] eq "n"} {
            lappend widths $high
        } elseif {$group in $lvt} {
            lappend widths $low
        } else {
            lappend widths $w
        }
    }
    set sizes [vector $groups $widths $lvt]
    file delete -force $folder
    set netlist [hadra::apply::write_cdl $root $cell $sizes [file join $folder $cell.cdl]]
    return [screen_netlist $folder [hadra::function::cell_model $root $cell loop] $netlist $sizes]
}

# Hold one netlist to full rail for the screen
#
# Returns a result for the log, infeasible in any case, whose reason is
# empty when every output holds.
proc hadra::loop::screen_netlist {folder model netlist sizes} {
    set rail [hadra::sizing::full_rail $folder $model $netlist]
    set result [dict create vector [vector_text $sizes] flavours [flavour_text $sizes] \
        full_rail pass j_fj_ns inf feasible no reason ""]
    if {[llength [dict get $rail misses]]} {
        dict set result full_rail fail
        dict set result reason "screen: [join [dict get $rail misses] {; }]"
    }
    return $result
}

# Search one pattern
#
# Nelder-Mead from the start, restarted from the pattern's best point
# with simplex signs drawn from the seed while evaluations remain and a
# restart still finds new points.
proc hadra::loop::search {pattern lvt groups settings run_folder workers} {
    variable evaluated
    variable budget
    variable rows
    set start [lmap group [dict keys $groups] {dict get $settings start $group}]
    set sizes [vector $groups $start $lvt]
    set row [lindex [visit $pattern [list $sizes] $settings $run_folder $workers] 0]
    if {$row eq ""} {
        error "loop: no evaluation left for the start of $pattern"
    }
    if {[dict get $row feasible] ne "yes"} {
        error "loop: the start of $pattern is infeasible: [dict get $row reason]"
    }
    set signs ""
    set round 0
    while {$evaluated < $budget} {
        incr round
        set before $evaluated
        set steps [steps $groups $start $signs]

        # evaluate the starting simplex at once
        set vertices {}
        set k 0
        foreach step $steps {
            set widths $start
            lset widths $k [expr {[lindex $start $k] + $step}]
            lappend vertices [vector $groups $widths $lvt]
            incr k
        }
        visit $pattern $vertices $settings $run_folder $workers

        set command [list hadra::loop::objective $pattern $lvt $groups $settings $run_folder 1]
        set code [catch {math::optimize::nelderMead $command $start -scale $steps -ftol 1e-4 -maxiter 100000} \
            answer options]
        if {$code && [lrange [dict get $options -errorcode] 0 2] ne {HADRA LOOP SPENT}} {
            return -options $options $answer
        }
        set status [expr {$code ? "count spent" : [dict get $answer status]}]
        puts "loop: $pattern round $round stopped ($status) after [expr {$evaluated - $before}] new candidates"
        if {$evaluated == $before} {
            break
        }

        # restart from the pattern's best point
        set own [lmap r $rows {if {[dict get $r pattern] ne $pattern} continue; set r}]
        set found [row_sizes [best $own "the rows of $pattern"]]
        set start [lmap group [dict keys $groups] {dict get $found $group w}]
        set signs [lmap group [dict keys $groups] {expr {rand() < 0.5 ? -1 : 1}}]
    }
}

# Main

# Size one cell
#
# Options: --count N evaluations a pattern, --out FOLDER for a trial run
# that writes its log and width vector there and leaves the cell alone,
# --workers N.
proc hadra::loop::size {cell options} {
    variable root
    variable rows
    variable evaluated
    variable budget
    variable calls
    variable log_path
    variable processes
    set started [clock milliseconds]
    set processes 0
    set measured 0
    set ::hadra::loop::cell $cell
    set settings [settings $cell]
    set groups [groups $cell]
    set count [dict get $settings count]
    set out ""
    set workers [exec nproc]
    foreach {option value} $options {
        switch -- $option {
            --count {set count $value}
            --out {set out $value}
            --workers {set workers $value}
            default {error "loop: unknown option $option"}
        }
    }
    if {![string is integer -strict $count] || $count < [dict size $groups] + 2} {
        error "loop: a count of '$count' does not pass the starting simplex of [expr {[dict size $groups] + 1}] points"
    }
    expr {srand([dict get $settings seed])}
    if {$out eq ""} {
        set log_path [file join $root runs sizing $cell.csv]
        set result_path [file join $root cells $cell sizes.tcl]
        set run_folder [file join $root build sizing $cell]
    } else {
        set log_path [file join $out $cell.csv]
        set result_path [file join $out $cell.sizes.tcl]
        set run_folder [file join $out $cell]
    }
    set rows [expr {[file isfile $log_path] ? [read_log $log_path] : {}}]
    set patterns [dict get $settings patterns]
    set hours [expr {[dict size $patterns] * $count * [dict get $settings core_s] / 3600.0}]
    puts [format "loop: %s, %d groups, %d patterns, %d evaluations a pattern at most, about %.2f core-hours at %s s a candidate" \
        $cell [dict size $groups] [dict size $patterns] $count $hours [dict get $settings core_s]]
    dict for {group info} $groups {
        puts "loop: $group, [dict get $info fingers] finger(s), [join [bounds $info] { to }] um"
    }

    set start [lmap group [dict keys $groups] {dict get $settings start $group}]

    # measure the weaker cell once for every candidate
    set reference [dict get $settings reference]
    if {$reference ne ""} {
        dict set settings reference_slopes [reference_slopes $reference [file join $run_folder reference]]
        incr processes [runs_in [file join $run_folder reference]]
        dict for {corner figures} [dict get $settings reference_slopes] {
            puts [format "loop: %s at %s: rise %.4g and fall %.4g ns/fF" $reference $corner \
                [dict get $figures slope_rise_ns_per_ff] [dict get $figures slope_fall_ns_per_ff]]
        }
    }
    dict for {pattern lvt} $patterns {
        set evaluated 0
        set calls 0
        set budget $count
        foreach group $lvt {
            if {![dict exists $groups $group] || [dict get $groups $group row] ne "p"} {
                error "loop: pattern $pattern puts pfet_01v8_lvt on $group, which is no pull-up group"
            }
        }

        # screen a pattern with lvt pull-ups
        if {[llength $lvt]} {
            set result [screen $cell $pattern $lvt $groups $start [file join $run_folder screen_$pattern]]
            incr processes [runs_in [file join $run_folder screen_$pattern]]
            if {[dict get $result reason] ne ""} {
                set row [row [expr {[llength $rows] + 1}] $pattern $result]
                if {[logged $pattern [row_sizes $row]] eq ""} {
                    lappend rows $row
                    write_log $log_path $rows
                }
                puts "loop: $pattern refused by its screen: [dict get $result reason]"
                continue
            }
            error "loop: $pattern passes its full-rail screen, but the painter draws every gate at L = 0.15 um and has no pfet_01v8_lvt at 0.35 um"
        }
        search $pattern $lvt $groups $settings $run_folder $workers
        puts "loop: $pattern, $evaluated candidates"
        incr measured $evaluated
    }

    # keep the best row
    set best [best $rows $log_path]
    set sizes [row_sizes $best]
    set log_name [expr {$out eq "" ? "runs/sizing/$cell.csv" : $log_path}]
    write_sizes $result_path $cell $sizes [list \
        "Written by sizing/loop.tcl from row [dict get $best index] of $log_name, the feasible" \
        "candidate with the least J; do not edit."] [dict get $best index]
    if {$out eq ""} {
        hadra::apply::write_cdl $root $cell $sizes [file join $root cells $cell $cell.cdl]
    }
    puts [format "loop: best is row %d (%s), J %s fJ ns, D %s ns, E %s fJ" [dict get $best index] \
        [dict get $best pattern] [dict get $best j_fj_ns] [dict get $best delay_ns] [dict get $best energy_fj]]
    puts [format "loop: %d rows in the log, %d candidates in this run, %d ngspice processes, each loading the models once, %.1f s" \
        [llength $rows] $measured $processes [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Compare the loop's pin delays with a Liberty
#
# Each arc group (pin, output, sense and edge) takes its slowest logged
# instance and the Liberty's table at that instance's pin slew and the
# bench's load. Returns one dict a group of name, edge, pin_delay_ns,
# pin_slew_ns, liberty_ns and offset (the pin delay over the Liberty's,
# less one). A pin slew or load outside the table has no Liberty figure:
# its group has empty liberty_ns and offset and the table's refusal in
# outside, and it is never within tolerance.
proc hadra::loop::liberty_offsets {library cell arcs} {
    set load_pf [expr {$::hadra::sizing::load_ff / 1000.0}]
    set tables [hadra::liberty::delay_tables $library $cell]
    set slowest [dict create]
    foreach arc $arcs {
        lassign [dict get $arc arc] pin output sides sense
        set key [list $pin $output ${sense}_unate [dict get $arc edge]]
        if {![dict exists $slowest $key] || [dict get $arc pin_delay_ns] > [dict get $slowest $key pin_delay_ns]} {
            dict set slowest $key $arc
        }
    }
    if {![dict size $slowest]} {
        error "loop: no arcs to hold to the Liberty of $cell"
    }
    set offsets {}
    dict for {key arc} $slowest {
        lassign $key pin output sense edge
        set found {}
        foreach table $tables {
            if {[list [dict get $table related] [dict get $table output] [dict get $table sense] \
                    [dict get $table edge]] eq $key} {
                lappend found [dict get $table table]
            }
        }
        if {[llength $found] != 1} {
            error "loop: the Liberty of $cell has [llength $found] $edge tables for $pin to $output ($sense), not one"
        }
        set offset [dict create name [dict get $arc name] edge $edge \
            pin_delay_ns [dict get $arc pin_delay_ns] pin_slew_ns [dict get $arc pin_slew_ns]]
        if {[catch {hadra::liberty::table_at [lindex $found 0] [dict get $arc pin_slew_ns] $load_pf} expected]} {
            if {![string match "liberty: * lies outside the table's range *" $expected]} {
                error $expected
            }
            lappend offsets [dict merge $offset [dict create liberty_ns "" offset "" outside $expected]]
            continue
        }
        lappend offsets [dict merge $offset [dict create liberty_ns $expected \
            offset [expr {[dict get $arc pin_delay_ns] / $expected - 1}]]]
    }
    return $offsets
}

# Tell whether one offset from liberty_offsets is off the Liberty
proc hadra::loop::off_liberty {offset} {
    variable liberty_tolerance
    if {[dict exists $offset outside]} {
        return 1
    }
    return [expr {abs([dict get $offset offset]) > $liberty_tolerance}]
}

# Describe one offset from liberty_offsets
proc hadra::loop::offset_line {offset} {
    if {[dict exists $offset outside]} {
        return [format "%s %s: pin delay %.4g ns at %.4g ns slew, no Liberty figure (%s)" \
            [dict get $offset name] [dict get $offset edge] [dict get $offset pin_delay_ns] \
            [dict get $offset pin_slew_ns] [dict get $offset outside]]
    }
    return [format "%s %s: pin delay %.4g ns at %.4g ns slew, Liberty %.4g ns, %+.2f %%" \
        [dict get $offset name] [dict get $offset edge] [dict get $offset pin_delay_ns] \
        [dict get $offset pin_slew_ns] [dict get $offset liberty_ns] [expr {100 * [dict get $offset offset]}]]
}

# Hold the loop's pin delays to a Liberty
#
# Every group's pin delay must lie within the tolerance of the Liberty's.
# Returns one line for each group; a group off by more fails.
proc hadra::loop::liberty_check {library cell arcs} {
    variable liberty_tolerance
    set lines {}
    set misses {}
    foreach offset [liberty_offsets $library $cell $arcs] {
        set line [offset_line $offset]
        lappend lines $line
        if {[off_liberty $offset]} {
            lappend misses $line
        }
    }
    if {[llength $misses]} {
        error "loop: pin delays of $cell off the Liberty by more than [format %g [expr {100 * $liberty_tolerance}]] %: [join $misses {; }]"
    }
    return $lines
}

# Return the width vector and the log row of a committed sizes file
proc hadra::loop::committed {path} {
    set sizes [hadra::apply::read_sizes $path]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^set log_row ([0-9]+)$} $text -> index]} {
        error "loop: $path names no log row"
    }
    return [list $sizes $index]
}

# Measure a committed width vector again
#
# Repaints and extracts it in a fresh folder, and fails unless it is
# feasible with J, the worst delay, the switching energy, the input
# inverters' energy and the leakage each within the tolerance of its
# logged row.
proc hadra::loop::resim {cell options} {
    variable root
    variable resim_tolerance
    set started [clock milliseconds]
    set log [file join $root runs sizing $cell.csv]
    set sizes_path [file join $root cells $cell sizes.tcl]
    foreach {option value} $options {
        switch -- $option {
            --log {set log $value}
            --sizes {set sizes_path $value}
            default {error "loop: unknown option $option"}
        }
    }
    lassign [committed $sizes_path] sizes index
    set rows [read_log $log]
    if {$index < 1 || $index > [llength $rows]} {
        error "loop: $log has no row $index"
    }
    set row [lindex $rows $index-1]
    set logged [row_sizes $row]
    if {[vector_text $logged] ne [vector_text $sizes] || [flavour_text $logged] ne [flavour_text $sizes]} {
        error "loop: $sizes_path differs from row $index of $log"
    }
    if {[dict get $row feasible] ne "yes"} {
        error "loop: row $index of $log is not feasible"
    }

    set folder [file join $root build resim $cell]
    set result [evaluate $cell $folder $sizes [settings $cell]]
    if {[dict get $result feasible] ne "yes"} {
        error "loop: $cell is infeasible when measured again: [dict get $result reason]"
    }
    set moved {}
    foreach {column name unit} {j_fj_ns J "fJ ns" delay_ns "worst delay" ns energy_fj "switching energy" fJ
            input_fj "input inverters' energy" fJ leakage_pw leakage pW} {
        if {![dict exists $result $column] || ![string is double -strict [dict get $result $column]]} {
            error "loop: the measurement of $cell gives no $name"
        }
        set value [dict get $result $column]
        set logged_value [dict get $row $column]
        set change [expr {($value - $logged_value) / $logged_value}]
        puts [format "resim: %s %s %.6g %s against %.6g in row %d, %+.2f %%" $cell $name $value $unit \
            $logged_value $index [expr {100 * $change}]]
        if {abs($change) > $resim_tolerance} {
            lappend moved [format "%s %+.2f %%" $name [expr {100 * $change}]]
        }
    }
    if {[llength $moved]} {
        error [format "loop: %s moved from row %d by more than %g %%: %s" $cell $index \
            [expr {100 * $resim_tolerance}] [join $moved {, }]]
    }
    puts [format "resim: %s in %.1f s" $cell [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Evaluate one candidate in a child process
#
# The request beside the folder holds the width vector and the settings,
# and the result goes beside it. Any error is written as an infeasible
# result, so that the parent logs it.
proc hadra::loop::evaluate_child {cell folder} {
    set channel [open $folder.request r]
    set request [read $channel]
    close $channel
    set sizes [dict get $request sizes]
    if {[catch {evaluate $cell $folder $sizes [dict get $request settings]} result]} {
        set result [dict create vector [vector_text $sizes] flavours [flavour_text $sizes] \
            j_fj_ns inf feasible no reason "evaluate: [last_line $result]"]
    }
    set channel [open $folder.result w]
    puts $channel $result
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "loop: usage: tclsh sizing/loop.tcl size CELL ?--count N? ?--out FOLDER? ?--workers N? | resim CELL ?--log FILE? ?--sizes FILE?"
    set code [catch {
        set rest [lassign $::argv command cell]
        if {$cell eq ""} {
            error $usage
        }
        switch -- $command {
            size {hadra::loop::size $cell $rest}
            resim {hadra::loop::resim $cell $rest}
            evaluate {hadra::loop::evaluate_child $cell [lindex $rest 0]}
            default {error $usage}
        }
    } message]
    if {$code} {
        puts stderr $message
        exit 1
    }
}
