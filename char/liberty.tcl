# Liberty files

namespace eval hadra::liberty {}

# Read a Liberty file into a group tree
#
# A group is a dict of kind, names, line, attributes (simple attributes,
# name to value, with quotes taken off), complex (name to a list of the
# argument strings of each statement, as index_1 ("1, 2") gives "1, 2")
# and groups (a list of child groups); the library group also holds its
# source. A simple attribute takes one word or string. Anything that does
# not parse fails with the line.
proc hadra::liberty::read {path} {
    if {![file isfile $path]} {
        error "liberty: $path not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse Liberty text into a group tree
proc hadra::liberty::parse {text source} {
    variable tokens
    variable position
    variable where
    set where $source
    set tokens [tokenise $text $source]
    set position 0
    lassign [parse_statement] type group
    if {$type ne "group" || [dict get $group kind] ne "library"} {
        error "liberty: $source does not start with a library group"
    }
    if {$position < [llength $tokens]} {
        fail "text after the library group"
    }
    return [dict replace $group source $source]
}

# Split Liberty text into tokens of {type text line}
proc hadra::liberty::tokenise {text source} {
    set tokens {}
    set line 1
    set length [string length $text]
    set at 0
    while {$at < $length} {
        set char [string index $text $at]
        if {$char eq "\n"} {
            incr line
            incr at
        } elseif {[string is space $char]} {
            incr at
        } elseif {$char eq "\\" && [regexp -start $at {\A\\[ \t]*\r?\n} $text match]} {
            incr line
            incr at [string length $match]
        } elseif {[string range $text $at [expr {$at + 1}]] eq "/*"} {
            set end [string first "*/" $text [expr {$at + 2}]]
            if {$end < 0} {
                error "liberty: $source:$line: comment without its end"
            }
            incr line [regexp -all {\n} [string range $text $at $end]]
            set at [expr {$end + 2}]
        } elseif {$char eq "\""} {
            set end [string first "\"" $text [expr {$at + 1}]]
            if {$end < 0} {
                error "liberty: $source:$line: string without its closing quote"
            }
            set body [string range $text [expr {$at + 1}] [expr {$end - 1}]]
            regsub -all {\\\r?\n} $body "" body
            lappend tokens [list string $body $line]
            incr line [regexp -all {\n} [string range $text $at $end]]
            set at [expr {$end + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list $char $char $line]
            incr at
        } elseif {[regexp -start $at {\A[A-Za-z0-9_.+\-!&|^*'\[\]]+} $text word]} {
            lappend tokens [list word $word $line]
            incr at [string length $word]
        } else {
            error "liberty: $source:$line: cannot read '[string range $text $at [expr {$at + 20}]]'"
        }
    }
    return $tokens
}

# Fail at a token, the current one unless another is given
proc hadra::liberty::fail {what {token ""}} {
    variable tokens
    variable position
    variable where
    if {$token eq ""} {
        set token [lindex $tokens [expr {min($position, [llength $tokens] - 1)}]]
    }
    error "liberty: $where:[lindex $token 2]: $what, at '[lindex $token 1]'"
}

# Take the next token, of the given type when one is given
proc hadra::liberty::take {{type ""}} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        fail "the file ends early"
    }
    set token [lindex $tokens $position]
    if {$type ne "" && [lindex $token 0] ne $type} {
        fail "expected '$type'"
    }
    incr position
    return $token
}

# Return the type of the next token
proc hadra::liberty::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position 0]
}

# Parse one statement: a group, a simple or a complex attribute
#
# Returns {group DICT} for a group, or {attribute NAME VALUE FORM TOKEN}
# with the attribute's first token.
proc hadra::liberty::parse_statement {} {
    set first [take word]
    set name [lindex $first 1]
    if {[peek] eq ":"} {
        take :
        if {[peek] ni {word string}} {
            fail "attribute $name has no value"
        }
        set value [lindex [take] 1]
        if {[peek] eq ";"} {
            take ;
        } elseif {[peek] in {word string}} {
            fail "attribute $name holds more than one word"
        }
        return [list attribute $name $value simple $first]
    }
    take (
    set arguments {}
    while {[peek] ne ")"} {
        set token [take]
        if {[lindex $token 0] in {word string}} {
            lappend arguments [lindex $token 1]
        } elseif {[lindex $token 0] ne ","} {
            fail "unexpected token in the arguments of $name"
        }
    }
    take )
    if {[peek] ne "\{"} {
        if {[peek] eq ";"} {
            take ;
        }
        return [list attribute $name [join $arguments ", "] complex $first]
    }

    # read the group's body
    take "\{"
    set attributes [dict create]
    set complex [dict create]
    set groups {}
    while {[peek] ne "\}"} {
        set statement [parse_statement]
        if {[lindex $statement 0] eq "group"} {
            lappend groups [lindex $statement 1]
            continue
        }
        lassign $statement - key value form token
        if {$form eq "complex"} {
            dict lappend complex $key $value
        } elseif {[dict exists $attributes $key]} {
            fail "attribute $key is given twice" $token
        } else {
            dict set attributes $key $value
        }
    }
    take "\}"
    return [list group [dict create kind $name names $arguments line [lindex $first 2] \
        attributes $attributes complex $complex groups $groups]]
}

# Return the child groups of a kind, with a name when one is given
proc hadra::liberty::children {group kind {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child kind] eq $kind && ($name eq "" || [lindex [dict get $child names] 0] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

# Return the one child group of a kind and name, or fail
proc hadra::liberty::child {group kind name} {
    set found [children $group $kind $name]
    if {[llength $found] != 1} {
        error "liberty: [llength $found] groups $kind ($name) where one was expected"
    }
    return [lindex $found 0]
}

# Return a simple attribute, or fail
proc hadra::liberty::attribute {group name} {
    set attributes [dict get $group attributes]
    if {![dict exists $attributes $name]} {
        error "liberty: [dict get $group kind] ([lindex [dict get $group names] 0]) has no $name"
    }
    return [dict get $attributes $name]
}

# Return the one statement of a complex attribute, or fail
proc hadra::liberty::complex {group name} {
    set complex [dict get $group complex]
    if {![dict exists $complex $name] || [llength [dict get $complex $name]] != 1} {
        error "liberty: [dict get $group kind] ([lindex [dict get $group names] 0]) has not one $name"
    }
    return [lindex [dict get $complex $name] 0]
}

# Split a list of numbers such as "1, 2, 3", refusing anything else
proc hadra::liberty::numbers {text what} {
    set values {}
    foreach word [split [string map {"\"" ""} $text] ", "] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
            error "liberty: $what holds '$word', not a number"
        }
        lappend values [expr {double($word)}]
    }
    if {![llength $values]} {
        error "liberty: $what holds no number"
    }
    return $values
}

# Name the file and line of a group in messages
proc hadra::liberty::place {library group} {
    return "[dict get $library source]:[dict get $group line]"
}

# Read a two-axis table group into {index_1 index_2 values}
#
# values is a list of rows, one for each index_1 entry. The index comes
# from the table or else from its template in the library.
proc hadra::liberty::table {library group} {
    set place [place $library $group]
    set template [lindex [dict get $group names] 0]
    set axes {}
    foreach axis {index_1 index_2} {
        if {[dict exists [dict get $group complex] $axis]} {
            lappend axes [numbers [complex $group $axis] "$place: [dict get $group kind] $axis"]
        } else {
            set found {}
            foreach kind {lu_table_template power_lut_template} {
                lappend found {*}[children $library $kind $template]
            }
            if {[llength $found] != 1} {
                error "liberty: $place: [dict get $group kind] has no $axis and no single template $template"
            }
            lappend axes [numbers [complex [lindex $found 0] $axis] "template $template $axis"]
        }
    }
    lassign $axes first second
    foreach index $axes {
        for {set k 1} {$k < [llength $index]} {incr k} {
            if {[lindex $index $k] <= [lindex $index $k-1]} {
                error "liberty: $place: [dict get $group kind] has an index that does not rise"
            }
        }
    }
    set rows {}
    set text [complex $group values]
    set flat [numbers $text "$place: [dict get $group kind] values"]
    if {[llength $flat] != [llength $first] * [llength $second]} {
        error "liberty: $place: [dict get $group kind] holds [llength $flat] values for a\
            [llength $first] by [llength $second] table"
    }
    for {set row 0} {$row < [llength $first]} {incr row} {
        lappend rows [lrange $flat [expr {$row * [llength $second]}] [expr {($row + 1) * [llength $second] - 1}]]
    }
    return [dict create index_1 $first index_2 $second values $rows]
}

# Interpolate a table at one point inside its index
#
# A point outside the index fails, so that no figure is extrapolated.
proc hadra::liberty::table_at {table first second} {
    set point [list $first $second]
    set places {}
    foreach axis {index_1 index_2} value $point {
        set index [dict get $table $axis]
        set low [lindex $index 0]
        set high [lindex $index end]
        set slack [expr {1e-9 * ($high - $low)}]
        if {![string is double -strict $value] || [regexp -nocase {nan} $value]} {
            error "liberty: $axis value '$value' is not a number"
        }
        if {$value < $low - $slack || $value > $high + $slack} {
            error "liberty: $axis value $value lies outside the table's range $low to $high"
        }
        set k 0
        while {$k < [llength $index] - 2 && $value > [lindex $index $k+1]} {
            incr k
        }
        set span [expr {[lindex $index $k+1] - [lindex $index $k]}]
        lappend places $k [expr {($value - [lindex $index $k]) / $span}]
    }
    lassign $places row u column v
    set values [dict get $table values]
    set a [lindex $values $row $column]
    set b [lindex $values $row $column+1]
    set c [lindex $values $row+1 $column]
    set d [lindex $values $row+1 $column+1]
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# Return the delay tables of one cell
#
# Each is a dict of output, related, sense, edge (rise or fall) and table.
proc hadra::liberty::delay_tables {library cell} {
    set group [child $library cell $cell]
    set found {}
    foreach pin [children $group pin] {
        foreach timing [children $pin timing] {
            foreach edge {rise fall} {
                foreach table [children $timing cell_$edge] {
                    lappend found [dict create output [lindex [dict get $pin names] 0] \
                        related [attribute $timing related_pin] \
                        sense [attribute $timing timing_sense] edge $edge \
                        table [hadra::liberty::table $library $table]]
                }
            }
        }
    }
    if {![llength $found]} {
        error "liberty: cell $cell has no delay table"
    }
    return $found
}

# Return the slowest delay of a cell at one input slew and load
proc hadra::liberty::slowest_delay {library cell slew load} {
    set slowest ""
    foreach found [delay_tables $library $cell] {
        set delay [table_at [dict get $found table] $slew $load]
        if {$slowest eq "" || $delay > $slowest} {
            set slowest $delay
        }
    }
    return $slowest
}

# Writing

# Return a Liberty function for a parsed Verilog expression
proc hadra::liberty::function {tree} {
    set arguments [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        pin {
            return [lindex $arguments 0]
        }
        not {
            return "!([function [lindex $arguments 0]])"
        }
        and - or - xor {
            set symbol [dict get {and & or | xor ^} [lindex $tree 0]]
            lassign $arguments left right
            return "([function $left]$symbol[function $right])"
        }
        mux {
            lassign [lmap part $arguments {function $part}] select high low
            return "(($select&$high)|(!($select)&$low))"
        }
    }
    error "liberty: unknown expression node '[lindex $tree 0]'"
}

# Return the when of an input state, as !A&B
proc hadra::liberty::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Format numbers as a quoted Liberty list
proc hadra::liberty::quoted {values} {
    return "\"[join [lmap value $values {format %.6g $value}] {, }]\""
}

# Return the lines of one table group
proc hadra::liberty::table_lines {kind template rows indent} {
    set lines [list "$indent$kind ($template) \{"]
    set rows_text [lmap row $rows {quoted $row}]
    lappend lines "$indent    values ([join $rows_text ", \\\n$indent        "]);" "$indent\}"
    return $lines
}

# Write a whole Liberty library
#
# library is a dict of name, process, temp, vdd, slews_ns, loads_ff,
# generator and cells. Each cell is a dict of name, area, leakage (a list
# of input state and watts), inputs (pin to a dict of rise_pf and
# fall_pf) and outputs (pin to a dict of function, max_pf, timing and
# power). A timing entry is a dict of related, sense, cell_rise,
# rise_transition, cell_fall and fall_transition (rows in ns); a power
# entry is a dict of related, when (empty for every state), rise and fall
# (rows in pJ).
proc hadra::liberty::write {path library} {
    dict with library {}
    set slews [quoted $slews_ns]
    set loads [quoted [lmap load $loads_ff {expr {$load / 1000.0}}]]
    set condition [string map {hadra__ ""} $name]
    set lines [list "/* $name: written by $generator from the extracted cells; do not edit */" \
        "library ($name) \{" \
        "    technology (cmos);" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1uA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1pW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    nom_process : 1;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    operating_conditions ($condition) \{" \
        "        process : 1;" \
        "        temperature : $temp;" \
        "        voltage : $vdd;" \
        "    \}" \
        "    default_operating_conditions : $condition;" \
        "    voltage_map (VPWR, $vdd);" \
        "    voltage_map (VPB, $vdd);" \
        "    voltage_map (VGND, 0);" \
        "    voltage_map (VNB, 0);" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    default_max_transition : [format %.6g [lindex $slews_ns end]];" \
        "    default_cell_leakage_power : 0;" \
        "    default_fanout_load : 1;" \
        "    default_inout_pin_cap : 0;" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_leakage_power_density : 0;" \
        "    lu_table_template (hadra_delay) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ($slews);" \
        "        index_2 ($loads);" \
        "    \}" \
        "    power_lut_template (hadra_energy) \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 ($slews);" \
        "        index_2 ($loads);" \
        "    \}"]
    foreach cell $cells {
        lappend lines {*}[cell_lines $cell [lindex $slews_ns end]]
    }
    lappend lines "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Return the footprint of a cell, its name without the drive suffix
#
# Cells of one function and different drive share it, as hadra_xor2_1 and
# hadra_xor2_2 share hadra_xor2, so that a resizer may swap them. A name
# without a drive suffix is refused.
proc hadra::liberty::footprint {name} {
    if {![regexp {^([A-Za-z][A-Za-z0-9_]*[A-Za-z0-9])_[0-9]+$} $name -> base]} {
        error "liberty: cell name '$name' has no drive suffix, so it has no footprint"
    }
    return $base
}

# Return the lines of one cell
proc hadra::liberty::cell_lines {cell max_slew} {
    set name [dict get $cell name]
    set lines [list "    cell ($name) \{" "        area : [format %.6g [dict get $cell area]];" \
        "        cell_footprint : \"[footprint $name]\";"]
    set total 0.0
    foreach {state watts} [dict get $cell leakage] {
        lappend lines "        leakage_power () \{" \
            "            when : \"[when $state]\";" \
            "            value : [format %.6g [expr {$watts * 1e12}]];" \
            "        \}"
        set total [expr {$total + $watts}]
    }
    set mean [expr {$total / ([llength [dict get $cell leakage]] / 2)}]
    lappend lines "        cell_leakage_power : [format %.6g [expr {$mean * 1e12}]];"
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        lappend lines "        pg_pin ($pin) \{" "            pg_type : $type;" "            voltage_name : $pin;" "        \}"
    }
    dict for {pin figures} [dict get $cell inputs] {
        set rise [dict get $figures rise_pf]
        set fall [dict get $figures fall_pf]
        lappend lines "        pin ($pin) \{" \
            "            direction : input;" \
            "            related_power_pin : VPWR;" \
            "            related_ground_pin : VGND;" \
            "            capacitance : [format %.6g [expr {($rise + $fall) / 2.0}]];" \
            "            rise_capacitance : [format %.6g $rise];" \
            "            fall_capacitance : [format %.6g $fall];" \
            "            max_transition : [format %.6g $max_slew];" \
            "        \}"
    }
    dict for {pin figures} [dict get $cell outputs] {
        lappend lines "        pin ($pin) \{" \
            "            direction : output;" \
            "            related_power_pin : VPWR;" \
            "            related_ground_pin : VGND;" \
            "            function : \"[dict get $figures function]\";" \
            "            max_capacitance : [format %.6g [dict get $figures max_pf]];"
        foreach power [dict get $figures power] {
            lappend lines "            internal_power () \{" \
                "                related_pin : \"[dict get $power related]\";"
            if {[dict get $power when] ne ""} {
                lappend lines "                when : \"[dict get $power when]\";"
            }
            foreach edge {rise fall} {
                lappend lines {*}[table_lines ${edge}_power hadra_energy [dict get $power $edge] "                "]
            }
            lappend lines "            \}"
        }
        foreach timing [dict get $figures timing] {
            lappend lines "            timing () \{" \
                "                related_pin : \"[dict get $timing related]\";" \
                "                timing_sense : [dict get $timing sense];" \
                "                timing_type : combinational;"
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                lappend lines {*}[table_lines $kind hadra_delay [dict get $timing $kind] "                "]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}
