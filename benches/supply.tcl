# Supply bench

foreach part {corner function liberty spice} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char $part.tcl]
}

namespace eval supply {
    variable settle_band 0.1
    variable hold_factor 100.0
    variable grid_mv 10
    variable lowest_mv 100
    variable highest_mv 500
    variable sweep_step_v 0.001
    # most instances in one deck of operating points; ngspice read 64
    # instances of hadra_rq3_1 in 41 s and 128 in 174 s (design review,
    # row V2)
    variable most_instances 16
    variable transients 0
    variable runs 0
}

# Return the input vectors in Gray-code order
#
# Each vector is a dict of input to 0 or 1, with the first input as the
# most significant bit, so that neighbours differ in one input.
proc supply::gray_vectors {inputs} {
    set count [llength $inputs]
    if {!$count} {
        error "supply: no inputs to walk"
    }
    set states [hadra::function::states $inputs]
    set vectors {}
    for {set k 0} {$k < [llength $states]} {incr k} {
        lappend vectors [lindex $states [expr {$k ^ ($k >> 1)}]]
    }
    return $vectors
}

# Return the steps of the cyclic walk, ending back at the first vector
proc supply::walk_vectors {inputs} {
    set vectors [gray_vectors $inputs]
    return [concat $vectors [lrange $vectors 0 0]]
}

# Return the outputs of a model for one input vector
proc supply::expected {model vector} {
    set levels [dict create]
    dict for {output tree} [dict get $model expressions] {
        dict set levels $output [hadra::function::evaluate $tree $vector]
    }
    return $levels
}

# Judge outputs against their rails
#
# expected holds each output's level (0 or 1) and measured its voltage.
# Returns an empty string when every output lies within the band of its
# rail, or else what lies outside.
proc supply::off_rail {expected measured vdd} {
    variable settle_band
    set band [expr {$settle_band * $vdd}]
    set found {}
    dict for {output level} $expected {
        if {![dict exists $measured $output]} {
            error "supply: no voltage for output $output"
        }
        set volts [dict get $measured $output]
        set want [expr {$level * $vdd}]
        if {!(abs($volts - $want) <= $band)} {
            lappend found [format "%s at %.4f V, not within %.4f V of %.3f V" $output $volts $band $want]
        }
    }
    return [join $found ", "]
}

# Find the lowest passing supply on the grid by bisection
#
# passes is a command prefix that takes a supply in volts and returns 1
# or 0. The highest supply must pass. The search starts from a failing
# point one grid step under the lowest supply, so the lowest supply is run
# only when the bisection narrows down to it.
proc supply::bisect {passes} {
    variable grid_mv
    variable lowest_mv
    variable highest_mv
    if {![{*}$passes [expr {$highest_mv / 1000.0}]]} {
        error [format "supply: the walk fails at %.2f V, so there is no vmin" [expr {$highest_mv / 1000.0}]]
    }
    set failing [expr {$lowest_mv / $grid_mv - 1}]
    set passing [expr {$highest_mv / $grid_mv}]
    while {$passing - $failing > 1} {
        set middle [expr {($passing + $failing) / 2}]
        if {[{*}$passes [expr {$middle * $grid_mv / 1000.0}]]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    return [expr {$passing * $grid_mv / 1000.0}]
}

# Find the unity-gain points of a transfer curve
#
# curve is a list of {vin vout} points in any order. The gain is taken
# between neighbouring points and placed at their middle. VIL is the
# lowest input where |gain| reaches 1 and VIH the highest where it falls
# back below 1, each interpolated between two gains. Returns a dict of
# vil, vih, vol and voh, where vol and voh are the lower and higher of the
# outputs at VIL and VIH.
proc supply::unity_points {curve} {
    foreach point $curve {
        if {[llength $point] != 2} {
            error "supply: transfer point '$point' is not a pair"
        }
        foreach value $point {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "supply: transfer point '$point' holds '$value', not a number"
            }
        }
    }
    set points [lsort -real -index 0 $curve]
    if {[llength $points] < 3} {
        error "supply: a transfer curve of [llength $points] points is too short"
    }

    # gain between neighbours
    set middles {}
    set gains {}
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] x0 y0
        lassign [lindex $points $k] x1 y1
        if {$x1 <= $x0} {
            error "supply: the transfer curve gives input $x1 V twice"
        }
        lappend middles [expr {($x0 + $x1) / 2.0}]
        lappend gains [expr {abs(($y1 - $y0) / ($x1 - $x0))}]
    }

    # first rise through 1 and last fall below it
    set last [expr {[llength $gains] - 1}]
    set first_high -1
    set last_high -1
    for {set k 0} {$k <= $last} {incr k} {
        if {[lindex $gains $k] >= 1.0} {
            if {$first_high < 0} {
                set first_high $k
            }
            set last_high $k
        }
    }
    if {$first_high < 0} {
        error "supply: the transfer curve never reaches a gain of 1"
    }
    if {$first_high == 0} {
        error "supply: the transfer curve starts at a gain of 1 or more"
    }
    if {$last_high == $last} {
        error "supply: the transfer curve ends at a gain of 1 or more"
    }
    set vil [crossing $middles $gains [expr {$first_high - 1}]]
    set vih [crossing $middles $gains $last_high]

    set low_out [interpolate $points $vil]
    set high_out [interpolate $points $vih]
    return [dict create vil $vil vih $vih vol [expr {min($low_out, $high_out)}] \
        voh [expr {max($low_out, $high_out)}]]
}

# Return where the gain passes 1 between gains k and k + 1
proc supply::crossing {middles gains k} {
    set g0 [lindex $gains $k]
    set g1 [lindex $gains $k+1]
    set x0 [lindex $middles $k]
    set x1 [lindex $middles $k+1]
    return [expr {$x0 + (1.0 - $g0) * ($x1 - $x0) / ($g1 - $g0)}]
}

# Interpolate the output of sorted points at one input
proc supply::interpolate {points x} {
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k] x1 y1
        if {$x <= $x1} {
            lassign [lindex $points $k-1] x0 y0
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    error "supply: input $x V lies beyond the transfer curve"
}

# Return the low and high noise margins of one transfer curve
proc supply::margins {curve} {
    set points [unity_points $curve]
    dict with points {
        return [dict create nm_low [expr {$vil - $vol}] nm_high [expr {$voh - $vih}] \
            vil $vil vih $vih vol $vol voh $voh]
    }
}

# Reduce the margins of every arc to the bench's figures
#
# margins is a list of {name MARGINS} pairs. Returns nm_v, the least
# margin of either level, nm_low_v and nm_high_v, each the least over the
# arcs, and worst, the name of the arc that sets nm_v.
proc supply::least {margins} {
    if {![llength $margins]} {
        error "supply: no noise margins to reduce"
    }
    set low ""
    set high ""
    set worst ""
    foreach pair $margins {
        lassign $pair name result
        set arc_low [dict get $result nm_low]
        set arc_high [dict get $result nm_high]
        if {$low eq "" || $arc_low < $low} {
            set low $arc_low
        }
        if {$high eq "" || $arc_high < $high} {
            set high $arc_high
        }
        set arc_least [expr {min($arc_low, $arc_high)}]
        if {$worst eq "" || $arc_least < $least} {
            set least $arc_least
            set worst $name
        }
    }
    return [dict create nm_v [expr {min($low, $high)}] nm_low_v $low nm_high_v $high worst $worst]
}

# Name an arc in messages
proc supply::arc_name {arc} {
    return [hadra::function::arc_name $arc]
}

# Return the nodes of one instance in port order
#
# inputs holds the node of every input. Output o of instance tag is on
# node out<tag>_<o>.
proc supply::nodes {ports model inputs tag} {
    return [hadra::spice::nodes $ports $model vpwr $inputs out$tag supply]
}

# Format a time in ns as seconds for ngspice
proc supply::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

# Write a deck from its title, includes and lines
proc supply::write_deck {path title includes lines} {
    set text [list "* $title"]
    foreach include $includes {
        lappend text ".include $include"
    }
    lappend text {*}$lines .end
    set channel [open $path w]
    puts $channel [join $text \n]
    close $channel
}

# Run one deck, counting the runs
proc supply::run {deck} {
    variable runs
    incr runs
    return [hadra::spice::run $deck supply]
}

# Read a table that wrdata wrote with its vector names
#
# Returns a list of rows of numbers. The header must name exactly the
# given columns, and every row must hold one number for each.
proc supply::read_table {path columns} {
    if {![file isfile $path]} {
        error "supply: ngspice wrote no table $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "supply: $path has columns '$header', not '$columns'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $columns]} {
            error "supply: $path:$number holds [llength $row] values, not [llength $columns]"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "supply: $path:$number holds '$value', not a number"
            }
        }
        lappend rows $row
    }
    return $rows
}

# Check that the first column of a table steps evenly from start to stop
proc supply::check_sweep {rows path start stop step} {
    set count [expr {round(($stop - $start) / $step) + 1}]
    if {[llength $rows] != $count} {
        error "supply: $path holds [llength $rows] rows, not the $count of the sweep"
    }
    set k 0
    foreach row $rows {
        set want [expr {$start + $k * $step}]
        if {abs([lindex $row 0] - $want) > 0.01 * $step} {
            error "supply: $path row [expr {$k + 1}] is at [lindex $row 0], not $want"
        }
        incr k
    }
}

# Return the lines of the transfer curves
#
# Each arc has an instance whose pin follows the swept source, with its
# sides at their levels and every other input low. Returns the circuit
# lines, the control lines and the vectors that the table holds, so that
# another deck can carry the sweep beside its own analyses.
proc supply::noise_lines {model ports arcs vdd table} {
    variable sweep_step_v
    set cell [dict get $model module]
    set outputs [dict get $model outputs]
    set lines [list "vsupply vpwr 0 $vdd" "vsweep sweep 0 0"]
    set vectors {}
    set k 0
    foreach arc $arcs {
        lassign $arc pin output sides sense
        set inputs [dict create]
        foreach name [dict get $model inputs] {
            dict set inputs $name 0
        }
        dict for {side level} $sides {
            dict set inputs $side [expr {$level ? "vpwr" : "0"}]
        }
        dict set inputs $pin sweep
        lappend lines "x$k [join [nodes $ports $model $inputs $k]] $cell"
        lappend vectors "v(out${k}_[lsearch -exact $outputs $output])"
        incr k
    }
    set control [list set\ wr_singlescale set\ wr_vecnames \
        "dc vsweep 0 $vdd $sweep_step_v" "wrdata $table [join $vectors]"]
    return [list $lines $control $vectors]
}

# Write the deck of the transfer curves
proc supply::noise_deck {path model ports arcs vdd includes table} {
    lassign [noise_lines $model $ports $arcs $vdd $table] lines control vectors
    write_deck $path "supply bench [dict get $model module] transfer curves" $includes \
        [list {*}$lines .control {*}$control .endc]
    return $vectors
}

# Read the transfer curves into the noise margins of every arc
#
# Returns a list of {name MARGINS} pairs, one for each arc.
proc supply::noise_margins {table arcs vectors vdd} {
    variable sweep_step_v
    set rows [read_table $table [list v-sweep {*}$vectors]]
    check_sweep $rows $table 0.0 $vdd $sweep_step_v

    set margins {}
    set column 1
    foreach arc $arcs {
        set curve [lmap row $rows {list [lindex $row 0] [lindex $row $column]}]
        if {[catch {margins $curve} result]} {
            error "$result ([arc_name $arc])"
        }
        lappend margins [list [arc_name $arc] $result]
        incr column
    }
    return $margins
}

# Return the noise margins of every arc at one supply
#
# Each arc's transfer curve runs in a deck of its own. On hadra_rq3_1 at
# ss and -40 C the sweep of one Q arc took about 4 Newton iterations a
# point, but 2 and 4 Q arcs in one deck took 8 and 40, and all 8 ran
# over 300 s.
proc supply::noise {folder model ports arcs vdd includes} {
    set margins {}
    set k 0
    foreach arc $arcs {
        set deck [file join $folder noise_$k.sp]
        set table [file join $folder noise_$k.txt]
        file delete $table
        set vectors [noise_deck $deck $model $ports [list $arc] $vdd $includes $table]
        run $deck
        lappend margins {*}[noise_margins $table [list $arc] $vectors $vdd]
        incr k
    }
    return $margins
}

# Write the deck of the operating points against the supply
proc supply::dc_deck {path model ports vectors includes table} {
    variable grid_mv
    variable lowest_mv
    variable highest_mv
    set cell [dict get $model module]
    set lines [list "vsupply vpwr 0 [expr {$highest_mv / 1000.0}]"]
    set columns {}
    set k 0
    foreach vector $vectors {
        set inputs [dict map {name level} $vector {expr {$level ? "vpwr" : "0"}}]
        lappend lines "x$k [join [nodes $ports $model $inputs $k]] $cell"
        for {set o 0} {$o < [llength [dict get $model outputs]]} {incr o} {
            lappend columns "v(out${k}_$o)"
        }
        incr k
    }
    lappend lines .control set\ wr_singlescale set\ wr_vecnames \
        [format "dc vsupply %g %g %g" [expr {$lowest_mv / 1000.0}] [expr {$highest_mv / 1000.0}] \
            [expr {$grid_mv / 1000.0}]] \
        "wrdata $table [join $columns]" .endc
    write_deck $path "supply bench $cell operating points" $includes $lines
    return $columns
}

# Return the lowest supply from which every operating point holds
#
# rows hold the supply and then each vector's outputs in turn, one row a
# grid point from the lowest supply up. A supply counts only when it and
# every grid point above it hold.
proc supply::held_from {rows model vectors} {
    set outputs [dict get $model outputs]
    set vmin ""
    foreach row [lreverse $rows] {
        if {[llength $row] != 1 + [llength $vectors] * [llength $outputs]} {
            error "supply: an operating-point row holds [llength $row] values, not\
                [expr {1 + [llength $vectors] * [llength $outputs]}]"
        }
        set vdd [lindex $row 0]
        set column 1
        set held 1
        foreach vector $vectors {
            set measured [dict create]
            foreach output $outputs {
                dict set measured $output [lindex $row $column]
                incr column
            }
            if {[off_rail [expected $model $vector] $measured $vdd] ne ""} {
                set held 0
            }
        }
        if {!$held} {
            break
        }
        set vmin [format %.2f $vdd]
    }
    if {$vmin eq ""} {
        error [format "supply: an operating point lies off its rail at %.2f V" [lindex $rows end 0]]
    }
    return $vmin
}

# Return the lowest supply on the grid at which every operating point holds
#
# Every vector of the inputs has an instance, and one sweep of the supply
# gives their outputs on the grid. The vectors run most_instances to a
# deck, and the supply holds from the highest of the decks' lowest.
proc supply::dc_vmin {folder model ports includes} {
    variable grid_mv
    variable lowest_mv
    variable highest_mv
    variable most_instances
    set states [hadra::function::states [dict get $model inputs]]
    set vmin 0.0
    for {set first 0; set k 0} {$first < [llength $states]} {incr first $most_instances; incr k} {
        set vectors [lrange $states $first [expr {$first + $most_instances - 1}]]
        set deck [file join $folder dc_$k.sp]
        set table [file join $folder dc_$k.txt]
        file delete $table
        set columns [dc_deck $deck $model $ports $vectors $includes $table]
        run $deck
        set rows [read_table $table [list v-sweep {*}$columns]]
        check_sweep $rows $table [expr {$lowest_mv / 1000.0}] [expr {$highest_mv / 1000.0}] \
            [expr {$grid_mv / 1000.0}]
        set vmin [expr {max($vmin, [held_from $rows $model $vectors])}]
    }
    return [format %.2f $vmin]
}

# Return a Liberty unit in the bench's unit
proc supply::unit {text what units} {
    if {![regexp {^\s*"?\s*(1|10|100)\s*,?\s*([a-zA-Z]+)\s*"?\s*$} $text -> number name]} {
        error "supply: cannot read the Liberty $what '$text'"
    }
    set name [string tolower $name]
    if {![dict exists $units $name]} {
        error "supply: the Liberty $what '$text' is not one of [dict keys $units]"
    }
    return [expr {$number * [dict get $units $name]}]
}

# Return a simple attribute of a Liberty group, or its default
proc supply::attribute_or {group name default} {
    set attributes [dict get $group attributes]
    if {[dict exists $attributes $name]} {
        set value [dict get $attributes $name]
        if {![string is double -strict $value]} {
            error "supply: the Liberty gives $name as '$value', not a number"
        }
        return $value
    }
    return $default
}

# Read the step and the input ramps from a cell's Liberty
#
# Every delay table of the cell must share one index, with input slew on
# index_1 and load on index_2. The step is hold_factor times the slowest
# delay at the first slew and the middle load. A ramp runs rail to rail
# in the time that the library's slew thresholds and derating give the
# first slew. Returns a dict of slew_ns, load_pf, delay_ns, step_ns,
# rise_ns and fall_ns.
proc supply::timing {library cell} {
    variable hold_factor
    set attributes [dict get $library attributes]
    if {![dict exists $attributes time_unit]} {
        error "supply: the Liberty has no time_unit"
    }
    set ns [unit [dict get $attributes time_unit] time_unit {ps 0.001 ns 1.0 us 1000.0}]
    set pf [unit [hadra::liberty::complex $library capacitive_load_unit] capacitive_load_unit \
        {ff 0.001 pf 1.0}]

    # templates of the delay tables
    set group [hadra::liberty::child $library cell $cell]
    foreach pin [hadra::liberty::children $group pin] {
        foreach timing [hadra::liberty::children $pin timing] {
            foreach kind {cell_rise cell_fall} {
                foreach table [hadra::liberty::children $timing $kind] {
                    set name [lindex [dict get $table names] 0]
                    set template [hadra::liberty::child $library lu_table_template $name]
                    set variables [list [hadra::liberty::attribute $template variable_1] \
                        [hadra::liberty::attribute $template variable_2]]
                    if {$variables ne {input_net_transition total_output_net_capacitance}} {
                        error "supply: template $name of $cell indexes '$variables', not input slew and load"
                    }
                }
            }
        }
    }

    # one shared index
    set tables [hadra::liberty::delay_tables $library $cell]
    set first [dict get [lindex $tables 0] table]
    foreach found $tables {
        foreach axis {index_1 index_2} {
            if {[dict get $found table $axis] ne [dict get $first $axis]} {
                error "supply: the delay tables of $cell do not share one $axis"
            }
        }
    }
    set slew [lindex [dict get $first index_1] 0]
    set loads [dict get $first index_2]
    set load [lindex $loads [expr {([llength $loads] - 1) / 2}]]
    set delay [hadra::liberty::slowest_delay $library $cell $slew $load]
    if {!($delay > 0)} {
        error "supply: the slowest delay of $cell is $delay, not above zero"
    }

    # ramps from the slew thresholds
    set derate [attribute_or $library slew_derate_from_library 1.0]
    set result [dict create slew_ns [expr {$slew * $ns}] load_pf [expr {$load * $pf}] \
        delay_ns [expr {$delay * $ns}] step_ns [expr {$hold_factor * $delay * $ns}]]
    foreach edge {rise fall} {
        set lower [attribute_or $library slew_lower_threshold_pct_$edge 20.0]
        set upper [attribute_or $library slew_upper_threshold_pct_$edge 80.0]
        if {!($lower >= 0 && $upper <= 100 && $upper > $lower) || !($derate > 0)} {
            error "supply: the Liberty's $edge slew runs from $lower % to $upper % with derating $derate"
        }
        dict set result ${edge}_ns [expr {$slew * $ns * $derate * 100.0 / ($upper - $lower)}]
    }
    return $result
}

# Write the deck of one walk
#
# The cell starts from the operating point of the first vector, and each
# later step begins with one input ramping to its next level. Each output
# is read just before the next step begins.
proc supply::walk_deck {path model ports vdd timing includes} {
    set cell [dict get $model module]
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]
    set vectors [walk_vectors $inputs]
    set step [dict get $timing step_ns]
    set stop [expr {$step * [llength $vectors]}]

    set nodes [dict create]
    foreach name $inputs {
        dict set nodes $name in_$name
    }
    set lines [list "vsupply vpwr 0 $vdd" "x0 [join [nodes $ports $model $nodes 0]] $cell"]
    for {set o 0} {$o < [llength $outputs]} {incr o} {
        lappend lines "cload$o out0_$o 0 [format %.6e [expr {[dict get $timing load_pf] * 1e-12}]]"
    }

    # one straight ramp on each change of level
    foreach name $inputs {
        set level [dict get [lindex $vectors 0] $name]
        set points [list 0 [format %g [expr {$level * $vdd}]]]
        for {set k 1} {$k < [llength $vectors]} {incr k} {
            set next [dict get [lindex $vectors $k] $name]
            if {$next != $level} {
                set ramp [dict get $timing [expr {$next ? "rise_ns" : "fall_ns"}]]
                lappend points [seconds [expr {$k * $step}]] [format %g [expr {$level * $vdd}]] \
                    [seconds [expr {$k * $step + $ramp}]] [format %g [expr {$next * $vdd}]]
                set level $next
            }
        }
        lappend lines "vin_$name in_$name 0 pwl([join $points])"
    }

    lappend lines .control "tran [seconds [expr {$step / 200.0}]] [seconds $stop]"
    for {set k 0} {$k < [llength $vectors]} {incr k} {
        set at [seconds [expr {($k + 1) * $step - $step / 1000.0}]]
        for {set o 0} {$o < [llength $outputs]} {incr o} {
            lappend lines "meas tran s${k}_$o find v(out0_$o) at=$at"
        }
    }
    lappend lines .endc
    write_deck $path [format "supply bench %s walk at %.3f V" $cell $vdd] $includes $lines
    return $vectors
}

# Run one walk and judge it
#
# Returns a dict of passed (1 or 0) and, on a failure, message.
proc supply::walk {folder model ports vdd timing includes} {
    variable transients
    set deck [file join $folder [format walk_%03d.sp [expr {round($vdd * 1000)}]]]
    set vectors [walk_deck $deck $model $ports $vdd $timing $includes]
    incr transients
    set values [hadra::spice::values [run $deck]]

    set outputs [dict get $model outputs]
    for {set k 0} {$k < [llength $vectors]} {incr k} {
        set vector [lindex $vectors $k]
        set measured [dict create]
        for {set o 0} {$o < [llength $outputs]} {incr o} {
            dict set measured [lindex $outputs $o] [hadra::spice::value $values s${k}_$o supply]
        }
        set off [off_rail [expected $model $vector] $measured $vdd]
        if {$off ne ""} {
            set levels [join [dict values $vector] ""]
            return [dict create passed 0 message "step $k ([join [dict keys $vector] ""]=$levels): $off"]
        }
    }
    return [dict create passed 1]
}

# Run a walk for the bisection and report it
proc supply::walk_passes {folder model ports timing includes vdd} {
    set result [walk $folder $model $ports $vdd $timing $includes]
    if {[dict get $result passed]} {
        puts [format "supply: walk at %.2f V passes" $vdd]
    } else {
        puts [format "supply: walk at %.2f V fails, %s" $vdd [dict get $result message]]
    }
    return [dict get $result passed]
}

# Read the command line into a dict of cell and lib
proc supply::arguments {argv} {
    set usage "supply: usage: tclsh benches/supply.tcl CELL ?--lib PATH?"
    set result [dict create lib ""]
    set rest $argv
    while {[llength $rest]} {
        set rest [lassign $rest word]
        if {$word eq "--lib"} {
            if {![llength $rest]} {
                error $usage
            }
            set rest [lassign $rest path]
            dict set result lib $path
        } elseif {[string match -* $word] || [dict exists $result cell]} {
            error $usage
        } else {
            dict set result cell $word
        }
    }
    if {![dict exists $result cell]} {
        error $usage
    }
    return $result
}

# Run the bench under sign-off
#
# Sign-off runs `tclsh benches/supply.tcl CELL` once per corner, with the
# SIGNOFF_ variables that name the header, the netlist, the run folder and
# the corner. The step comes from the corner's own Liberty in build/lib
# unless --lib names another.
proc supply::main {argv} {
    variable transients
    variable runs
    set started [clock milliseconds]
    foreach var {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP} {
        if {![info exists ::env($var)]} {
            error "supply: $var is not set; run the bench through signoff"
        }
    }
    set options [arguments $argv]
    set cell [dict get $options cell]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set vdd $::env(SIGNOFF_VDD)
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set corner $::env(SIGNOFF_CORNER)
    set includes [list $::env(SIGNOFF_HEADER) [file join $root char options.spice] $::env(SIGNOFF_NETLIST)]
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "supply: SIGNOFF_VDD '$vdd' is not a positive number"
    }
    set lib [dict get $options lib]
    if {$lib eq ""} {
        set lib [file join $root build lib \
            [hadra::corner::lib_name $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_TEMP) $vdd].lib]
    }
    file mkdir $folder

    # read the model and the step
    set model [hadra::function::cell_model $root $cell supply]
    set arcs [hadra::function::arcs $model]
    if {![llength $arcs]} {
        error "supply: the model of $cell has no arcs"
    }
    set ports [hadra::spice::ports $::env(SIGNOFF_NETLIST) $cell supply]
    set timing [timing [hadra::liberty::read $lib] $cell]
    puts [format "supply: %s at %s from %s: slowest delay %.4g ns at %.4g ns slew and %.4g pF" \
        $cell $corner [file tail $lib] [dict get $timing delay_ns] [dict get $timing slew_ns] \
        [dict get $timing load_pf]]

    # noise margins at the corner's supply
    set margins [noise $folder $model $ports $arcs $vdd $includes]
    set noise [least $margins]
    foreach pair $margins {
        lassign $pair name result
        puts [format "supply: %s: VIL %.4f VIH %.4f VOL %.4f VOH %.4f V" $name \
            [dict get $result vil] [dict get $result vih] [dict get $result vol] [dict get $result voh]]
    }
    puts "supply: least noise margin on [dict get $noise worst]"

    # operating points and the walk
    set dc [dc_vmin $folder $model $ports $includes]
    set vmin [bisect [list supply::walk_passes $folder $model $ports $timing $includes]]

    foreach name {nm_v nm_low_v nm_high_v} {
        puts [format "%s = %.4f" $name [dict get $noise $name]]
    }
    puts [format "vmin_v = %.2f" $vmin]
    puts [format "dc_vmin_v = %.2f" $dc]
    puts [format "step_ns = %.6g" [dict get $timing step_ns]]
    puts [format "supply: %d transients in %d ngspice runs, %.1f s" $transients $runs \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
