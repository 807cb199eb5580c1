# Cell logic functions

namespace eval hadra::function {
    variable header_words {`timescale `default_nettype `celldefine `endcelldefine}
}

# Read a cell's Verilog model
#
# Returns a dict of module, inputs, outputs, power (the ports inside
# `ifdef USE_POWER_PINS) and expressions (output to parsed expression).
proc hadra::function::read_model {path} {
    variable header_words
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set module ""
    set state outside
    set inputs {}
    set outputs {}
    set power {}
    set declared [dict create]
    set assigns [dict create]
    set number 0
    set count [llength $lines]
    while {$number < $count} {
        set line [lindex $lines $number]
        incr number
        set where "$path:$number"
        regsub {//.*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }

        switch -- $state {
            outside {
                if {[regexp {^module\s+([A-Za-z_]\w*)\s*\($} $line -> name]} {
                    set module $name
                    set module_line $number
                    set state ports
                } elseif {[lindex [split $line] 0] ni $header_words} {
                    error "$where: cannot read '$line'"
                }
            }
            ports - power {
                if {$line eq "`ifdef USE_POWER_PINS" && $state eq "ports"} {
                    set state power
                } elseif {$line eq "`endif" && $state eq "power"} {
                    set state ports
                } elseif {$line eq ","} {
                    continue
                } elseif {$line eq ");" && $state eq "ports"} {
                    set state body
                } elseif {[regexp {^(input|output|inout)\s+wire\s+(\w+(?:\s*,\s*\w+)*)\s*,?$} $line \
                        -> direction names]} {
                    foreach name [regexp -all -inline {\w+} $names] {
                        if {[dict exists $declared $name]} {
                            error "$where: port $name is declared twice"
                        }
                        dict set declared $name $number
                        if {$state eq "power"} {
                            lappend power $name
                        } elseif {$direction eq "input"} {
                            lappend inputs $name
                        } elseif {$direction eq "output"} {
                            lappend outputs $name
                        } else {
                            error "$where: inout $name is not a power port"
                        }
                    }
                } else {
                    error "$where: cannot read '$line' in the port list"
                }
            }
            body {
                if {$line eq "specify"} {
                    set specify_line $number
                    set state specify
                } elseif {$line eq "endmodule"} {
                    set state done
                } elseif {[string match "assign *" $line]} {
                    # join an assign that runs over several lines
                    while {[string index $line end] ne ";" && $number < $count} {
                        set next [lindex $lines $number]
                        incr number
                        regsub {//.*$} $next "" next
                        append line " " [string trim $next]
                    }
                    if {![regexp {^assign\s+(\w+)\s*=\s*(.*);$} $line -> name text]} {
                        error "$where: cannot read '$line'"
                    }
                    if {$name ni $outputs} {
                        error "$where: assign to $name, which is not an output"
                    }
                    if {[dict exists $assigns $name]} {
                        error "$where: a second assign to $name"
                    }
                    dict set assigns $name [parse $text $inputs $where]
                } else {
                    error "$where: cannot read '$line' in module $module"
                }
            }
            specify {
                if {$line eq "endspecify"} {
                    set state body
                }
            }
            done {
                if {[lindex [split $line] 0] ni $header_words} {
                    error "$where: cannot read '$line' after endmodule"
                }
            }
        }
    }

    if {$module eq ""} {
        error "$path holds no module"
    }
    if {$state eq "specify"} {
        error "$path:$specify_line: specify without endspecify"
    }
    if {$state ne "done"} {
        error "$path:$module_line: module $module has no endmodule"
    }
    foreach name $outputs {
        if {![dict exists $assigns $name]} {
            error "$path:[dict get $declared $name]: output $name has no assign"
        }
    }
    set expressions [dict create]
    foreach name $outputs {
        dict set expressions $name [dict get $assigns $name]
    }
    return [dict create module $module inputs $inputs outputs $outputs \
        power $power expressions $expressions]
}

# Split an expression into names and operators
proc hadra::function::tokens {text where} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_]\w*)\s*(.*)$} $rest -> name rest]} {
            lappend tokens $name
        } elseif {[regexp {^([~!&|^?:()])\s*(.*)$} $rest -> operator rest]} {
            lappend tokens $operator
        } else {
            error "$where: garbled expression '$text': cannot read '$rest'"
        }
    }
    return $tokens
}

# Parse an expression over the given inputs
#
# The tree is {pin NAME}, {not E}, {and E E}, {xor E E}, {or E E} or
# {mux SELECT WHEN_HIGH WHEN_LOW}. Precedence is Verilog's: ~ and !, then
# &, ^, | and last ?:, which groups to the right.
proc hadra::function::parse {text inputs where} {
    variable tokens
    variable position
    variable names
    variable source
    set tokens [tokens $text $where]
    set position 0
    set names $inputs
    set source [list $where $text]
    if {![llength $tokens]} {
        error "$where: empty expression"
    }
    set tree [parse_choice]
    if {$position < [llength $tokens]} {
        garbled "'[lindex $tokens $position]' where the expression should end"
    }
    return $tree
}

# Fail on a garbled expression
proc hadra::function::garbled {what} {
    variable source
    lassign $source where text
    error "$where: garbled expression '$text': $what"
}

# Return the next token without taking it
proc hadra::function::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

# Take the next token
proc hadra::function::take {} {
    variable tokens
    variable position
    set token [lindex $tokens $position]
    incr position
    return $token
}

# Parse a ?: choice
proc hadra::function::parse_choice {} {
    set condition [parse_binary or]
    if {[peek] ne "?"} {
        return $condition
    }
    take
    set high [parse_choice]
    if {[take] ne ":"} {
        garbled "a ? without its :"
    }
    set low [parse_choice]
    return [list mux $condition $high $low]
}

# Parse a chain of one binary operator
proc hadra::function::parse_binary {kind} {
    set symbols {or | xor ^ and &}
    set below {or xor xor and and unary}
    set next [dict get $below $kind]
    set left [expr {$next eq "unary" ? [parse_unary] : [parse_binary $next]}]
    while {[peek] eq [dict get $symbols $kind]} {
        take
        set right [expr {$next eq "unary" ? [parse_unary] : [parse_binary $next]}]
        set left [list $kind $left $right]
    }
    return $left
}

# Parse a name, a bracketed expression or a negation
proc hadra::function::parse_unary {} {
    variable names
    variable source
    set token [take]
    if {$token in {~ !}} {
        return [list not [parse_unary]]
    }
    if {$token eq "("} {
        set tree [parse_choice]
        if {[take] ne ")"} {
            garbled "a ( without its )"
        }
        return $tree
    }
    if {$token eq ""} {
        garbled "it ends after an operator"
    }
    if {![regexp {^[A-Za-z_]\w*$} $token]} {
        garbled "'$token' where a signal should be"
    }
    if {$token ni $names} {
        error "[lindex $source 0]: unknown signal $token in '[lindex $source 1]'"
    }
    return [list pin $token]
}

# Evaluate a tree for a dict of input levels
proc hadra::function::evaluate {tree levels} {
    set arguments [lrange $tree 1 end]
    switch -- [lindex $tree 0] {
        pin {
            set name [lindex $arguments 0]
            if {![dict exists $levels $name]} {
                error "no level for input $name"
            }
            return [dict get $levels $name]
        }
        not {
            return [expr {![evaluate [lindex $arguments 0] $levels]}]
        }
        and {
            lassign $arguments left right
            return [expr {[evaluate $left $levels] & [evaluate $right $levels]}]
        }
        xor {
            lassign $arguments left right
            return [expr {[evaluate $left $levels] ^ [evaluate $right $levels]}]
        }
        or {
            lassign $arguments left right
            return [expr {[evaluate $left $levels] | [evaluate $right $levels]}]
        }
        mux {
            lassign $arguments condition high low
            return [evaluate [expr {[evaluate $condition $levels] ? $high : $low}] $levels]
        }
    }
    error "unknown expression node '[lindex $tree 0]'"
}

# Return the input names of a tree, each once, in the given order
proc hadra::function::names {tree inputs} {
    set found {}
    set pending [list $tree]
    while {[llength $pending]} {
        set node [lindex $pending end]
        set pending [lrange $pending 0 end-1]
        if {[lindex $node 0] eq "pin"} {
            lappend found [lindex $node 1]
        } else {
            lappend pending {*}[lrange $node 1 end]
        }
    }
    set ordered {}
    foreach name $inputs {
        if {$name in $found} {
            lappend ordered $name
        }
    }
    return $ordered
}

# Return every assignment of levels to the given inputs
#
# Each is a dict of input to 0 or 1, counted up with the first input as
# the most significant bit.
proc hadra::function::states {inputs} {
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set bit [expr {$count - 1}]
        foreach name $inputs {
            dict set state $name [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

# Read the model of a library cell
#
# Reads cells/CELL/CELL.v under root and refuses a model whose module is
# not CELL. WHO names the caller in the error.
proc hadra::function::cell_model {root cell who} {
    set model [read_model [file join $root cells $cell $cell.v]]
    if {[dict get $model module] ne $cell} {
        error "$who: the model of $cell holds module [dict get $model module]"
    }
    return $model
}

# Return the arcs of one output
#
# Each arc is {pin output sides sense}: the input that toggles, the output,
# a dict of the other support inputs to their levels, and positive when the
# output follows the input or negative when it inverts it.
proc hadra::function::output_arcs {tree output inputs} {
    set named [names $tree $inputs]

    # keep only the names whose toggle can reach the output
    set support {}
    foreach pin $named {
        set others [lsearch -all -inline -exact -not $named $pin]
        foreach sides [states $others] {
            if {[evaluate $tree [dict replace $sides $pin 0]] != [evaluate $tree [dict replace $sides $pin 1]]} {
                lappend support $pin
                break
            }
        }
    }

    set arcs {}
    foreach pin $support {
        set others [lsearch -all -inline -exact -not $support $pin]
        foreach sides [states $others] {
            set low [evaluate $tree [fill [dict replace $sides $pin 0] $named]]
            set high [evaluate $tree [fill [dict replace $sides $pin 1] $named]]
            if {$low != $high} {
                lappend arcs [list $pin $output $sides [expr {$high ? "positive" : "negative"}]]
            }
        }
    }
    return $arcs
}

# Give every named input without a level the low level
proc hadra::function::fill {levels inputs} {
    foreach name $inputs {
        if {![dict exists $levels $name]} {
            dict set levels $name 0
        }
    }
    return $levels
}

# Return the arcs of every output of a model
proc hadra::function::arcs {model} {
    set arcs {}
    dict for {output tree} [dict get $model expressions] {
        lappend arcs {*}[output_arcs $tree $output [dict get $model inputs]]
    }
    return $arcs
}

# Name an arc in messages
proc hadra::function::arc_name {arc} {
    lassign $arc pin output sides sense
    set name "$pin to $output"
    if {[dict size $sides]} {
        set levels {}
        dict for {side level} $sides {
            lappend levels $side=$level
        }
        append name " with " [join $levels " "]
    }
    return $name
}

# Expand the arcs into one instance per arc and output edge
#
# Each instance is a dict of tag (the arc's index and the output edge, as
# in d0_rise), arc, edge (of the output), start (the input's level at the
# operating point), and before and after, each a dict of every output to
# its level around the edge. Inputs outside the arc's sides are held low.
proc hadra::function::edges {model arcs who} {
    set inputs [dict get $model inputs]
    set instances {}
    set k 0
    foreach arc $arcs {
        lassign $arc pin output sides sense
        if {$pin ni $inputs || $output ni [dict get $model outputs]} {
            error "$who: arc [arc_name $arc] is not between an input and an output of [dict get $model module]"
        }
        set levels [dict create]
        foreach name $inputs {
            dict set levels $name 0
        }
        dict for {side level} $sides {
            if {$side ni $inputs || $level ni {0 1}} {
                error "$who: arc [arc_name $arc] has a side that is not an input at 0 or 1"
            }
            dict set levels $side $level
        }

        foreach edge {rise fall} {
            set start [expr {($edge eq "rise") == ($sense eq "positive") ? 0 : 1}]
            set before [dict create]
            set after [dict create]
            dict for {name tree} [dict get $model expressions] {
                dict set before $name [evaluate $tree [dict replace $levels $pin $start]]
                dict set after $name [evaluate $tree [dict replace $levels $pin [expr {!$start}]]]
            }
            if {[dict get $before $output] != ($edge eq "fall") || [dict get $after $output] != ($edge eq "rise")} {
                error "$who: arc [arc_name $arc] does not make $output $edge"
            }
            lappend instances [dict create tag ${k}_$edge arc $arc edge $edge start $start \
                before $before after $after]
        }
        incr k
    }
    return $instances
}
