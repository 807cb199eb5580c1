# Full-rail bench

foreach part {corner function spice} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] char $part.tcl]
}

namespace eval skew {
    variable processes {ff sf fs}
    variable temps {-40 25 100}
    variable vdd 0.5
    variable band 0.1
    variable options [file join [file dirname [file dirname [file normalize [info script]]]] \
        char options.spice]

    # A cell with more input vectors than this has one instance whose
    # input sources are altered before each operating point. ngspice read
    # 64 instances of hadra_rq3_1 in 41 s and 128 in 174 s (design review,
    # row V2).
    variable most_instances 16
}

# Tell whether a cell's vectors share one instance
proc skew::shared {model} {
    variable most_instances
    return [expr {[llength [hadra::function::states [dict get $model inputs]]] > $most_instances}]
}

# Name an input vector in messages
proc skew::vector_name {levels} {
    set parts {}
    dict for {name level} $levels {
        lappend parts $name=$level
    }
    return [join $parts " "]
}

# Return the logic cells among the given names
#
# Each is a dict of cell, model and netlist (the extracted netlist under
# build/). A cell whose model has no output, such as a tap, is left out.
proc skew::cells {root names} {
    set cells {}
    foreach name $names {
        set model [hadra::function::cell_model $root $name skew]
        if {![llength [dict get $model outputs]]} {
            continue
        }
        lappend cells [dict create cell $name model $model \
            netlist [file join $root build extracted $name.spice]]
    }
    return $cells
}

# Expand the cells into one instance per input vector
#
# Each instance is a dict of index, cell, levels (input to 0 or 1) and
# expected (output to the level that its function gives).
proc skew::instances {cells} {
    set instances {}
    set index 0
    foreach entry $cells {
        set model [dict get $entry model]
        foreach levels [hadra::function::states [dict get $model inputs]] {
            set expected [dict create]
            dict for {output tree} [dict get $model expressions] {
                dict set expected $output [hadra::function::evaluate $tree $levels]
            }
            lappend instances [dict create index $index cell [dict get $entry cell] \
                levels $levels expected $expected]
            incr index
        }
    }
    return $instances
}

# Return the name under which a level is printed
proc skew::value_name {temp_index instance_index output_index} {
    return l${temp_index}_${instance_index}_$output_index
}

# Return the nodes of one instance in port order
proc skew::nodes {ports model instance} {
    set k [dict get $instance index]
    set inputs [dict create]
    set index 0
    foreach name [dict get $model inputs] {
        dict set inputs $name i${k}_$index
        incr index
    }
    return [hadra::spice::nodes $ports [dict replace $model module [dict get $instance cell]] \
        p$k $inputs o$k skew]
}

# Write the deck of one cell at one process corner
#
# entry is one of the dicts of skew::cells, and instances its vectors. A
# cell of few vectors has an instance for each, with its own supply and
# input sources, and each temperature is one operating point. A shared
# cell (skew::shared) has one instance, xs, and an operating point for
# each vector after its input sources are altered; its levels are printed
# under the names of that vector's instance.
proc skew::deck {path entry instances vdd temps header options} {
    set cell [dict get $entry cell]
    set model [dict get $entry model]
    set netlist [file normalize [dict get $entry netlist]]
    set ports [hadra::spice::ports $netlist $cell skew]
    set lines [list "* full-rail bench" ".include $header" ".include $options" ".include $netlist"]
    set apart [shared $model]

    # add one instance per vector, or one for the shared cell
    if {$apart} {
        set inputs [dict create]
        set i 0
        foreach name [dict get $model inputs] {
            dict set inputs $name s_$i
            lappend lines "vs_$i s_$i 0 0"
            incr i
        }
        lappend lines "xs [join [hadra::spice::nodes $ports $model ps $inputs os skew]] $cell" "vps ps 0 $vdd"
    } else {
        foreach instance $instances {
            set k [dict get $instance index]
            lappend lines "x$k [join [nodes $ports $model $instance]] $cell" "vp$k p$k 0 $vdd"
            set i 0
            dict for {name level} [dict get $instance levels] {
                lappend lines "vi${k}_$i i${k}_$i 0 [expr {$level * $vdd}]"
                incr i
            }
        }
    }

    # print every output at each temperature
    lappend lines .control
    set t 0
    foreach temp $temps {
        lappend lines "option temp=$temp"
        if {!$apart} {
            lappend lines op
        }
        foreach instance $instances {
            set k [dict get $instance index]
            if {$apart} {
                set i 0
                foreach name [dict get $model inputs] {
                    lappend lines "alter vs_$i = [expr {[dict get $instance levels $name] * $vdd}]"
                    incr i
                }
                lappend lines op
            }
            for {set o 0} {$o < [dict size [dict get $instance expected]]} {incr o} {
                set name [value_name $t $k $o]
                lappend lines "let $name = v([expr {$apart ? "os" : "o$k"}]_$o)" "print $name"
            }
            if {$apart} {
                lappend lines "destroy all"
            }
        }
        if {!$apart} {
            lappend lines "destroy all"
        }
        incr t
    }
    lappend lines .endc .end

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the printed levels
#
# Returns a dict of name to level for exactly the given names. A name that
# is missing, printed twice or printed as anything but a plain number
# fails.
proc skew::read_levels {text names source} {
    set levels [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $levels $name]} {
            error "skew: $source prints $name twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "skew: $source prints $name as '$value', not a number"
        }
        dict set levels $name $value
    }
    foreach name $names {
        if {![dict exists $levels $name]} {
            error "skew: $source prints no $name"
        }
    }
    return $levels
}

# Turn the printed levels into rows
#
# Each row is a dict of process, temp, cell, levels (of the inputs),
# output, want (the rail, 0 or 1) and level (in V).
proc skew::rows {values instances process temps} {
    set rows {}
    set t 0
    foreach temp $temps {
        foreach instance $instances {
            set k [dict get $instance index]
            set o 0
            dict for {output want} [dict get $instance expected] {
                lappend rows [dict create process $process temp $temp cell [dict get $instance cell] \
                    levels [dict get $instance levels] output $output want $want \
                    level [dict get $values [value_name $t $k $o]]]
                incr o
            }
        }
        incr t
    }
    return $rows
}

# Return the names that a deck prints
proc skew::names {instances temps} {
    set names {}
    for {set t 0} {$t < [llength $temps]} {incr t} {
        foreach instance $instances {
            for {set o 0} {$o < [dict size [dict get $instance expected]]} {incr o} {
                lappend names [value_name $t [dict get $instance index] $o]
            }
        }
    }
    return $names
}

# Measure every cell and vector at one process corner
#
# Runs one ngspice process in folder for each cell, and returns the rows.
proc skew::measure {folder process cells {temps ""}} {
    variable vdd
    variable options
    if {$temps eq ""} {
        set temps $::skew::temps
    }
    if {![llength $cells]} {
        error "skew: no cells to measure"
    }
    set folder [file normalize $folder]
    file mkdir $folder
    set header [hadra::corner::header [file join $folder header_$process.spice] \
        $process [lindex $temps 0] $vdd]
    set instances [instances $cells]

    # run each cell in a deck of its own
    #
    # With KLU the operating point of the five cells of 16 vectors or fewer
    # in one deck at fs and 25 C fell back on a transient, where each cell
    # in a deck of its own converges.
    set values [dict create]
    set g 0
    foreach entry $cells {
        set chosen [lmap instance $instances {
            if {[dict get $instance cell] ne [dict get $entry cell]} continue
            set instance
        }]
        set deck [file join $folder [expr {$g ? "skew_${process}_$g.sp" : "skew_$process.sp"}]]
        deck $deck $entry $chosen $vdd $temps $header $options
        set output [hadra::spice::run $deck skew]
        set values [dict merge $values [read_levels $output [names $chosen $temps] "ngspice on $deck"]]
        incr g
    }
    return [rows $values $instances $process $temps]
}

# Judge every row against its rail
#
# Returns a dict of worst_v (the greatest distance from the rail), worst
# (a row that has it) and misses (a message for each row more than band
# times vdd from its rail).
proc skew::judge {rows vdd} {
    variable band
    if {![llength $rows]} {
        error "skew: no levels to judge"
    }
    set limit [expr {$band * $vdd}]
    set worst_v -1.0
    set worst {}
    set misses {}
    foreach row $rows {
        set level [dict get $row level]
        if {![string is double -strict $level] || [regexp -nocase {nan|inf} $level]} {
            error "skew: level '$level' is not a number"
        }
        set rail [expr {[dict get $row want] * $vdd}]
        set distance [expr {abs($level - $rail)}]
        if {$distance > $worst_v} {
            set worst_v $distance
            set worst $row
        }
        if {$distance > $limit} {
            lappend misses [format "%s with %s holds %s at %.3f V at %s, %s C, not within %.3f V of %.2f V" \
                [dict get $row cell] [vector_name [dict get $row levels]] [dict get $row output] \
                $level [dict get $row process] [dict get $row temp] $limit $rail]
        }
    }
    return [dict create worst_v $worst_v worst $worst misses $misses]
}

# Describe the worst row of a judgement
proc skew::worst_text {judgement} {
    set row [dict get $judgement worst]
    return [format "%.2f mV from the rail (%s with %s, %s at %s C)" \
        [expr {[dict get $judgement worst_v] * 1000}] [dict get $row cell] \
        [vector_name [dict get $row levels]] [dict get $row output] [dict get $row temp]]
}
