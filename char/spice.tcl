# ngspice runs and their output

namespace eval hadra::spice {}

# Run ngspice in batch on a deck and return its output
#
# Returns what ngspice wrote to its standard output. Its error stream is
# read apart, because a model warning written there between the halves
# of a printed value split 4.999998e-01 into 4.999998 and e-01 on the
# full-rail deck of hadra_rq3_1 at ff. Both streams are kept beside the
# deck as DECK.log. A non-zero exit, a signal, any Error line, any unknown
# command, an operating point taken from a transient and a solver other
# than KLU fail the run, because ngspice exits 0 after an error inside
# .control, such as a measure out of its interval, and after a transient
# operating point that stops short of DC, and char/options.spice names
# the solver. who names the caller in each message. ngspice runs in
# the deck's folder, because at some corners BSIM4 writes its parameter
# warnings to bsim4v5.out in the folder it runs in.
proc hadra::spice::run {deck who} {
    set deck [file normalize $deck]
    set errors $deck.stderr
    set here [pwd]
    cd [file dirname $deck]
    try {
        set failed [catch {exec ngspice -b $deck 2> $errors} output status]
    } finally {
        cd $here
    }
    set stderr ""
    if {[file isfile $errors]} {
        set channel [open $errors r]
        set stderr [read $channel]
        close $channel
        file delete $errors
    }
    set channel [open $deck.log w]
    puts $channel $output
    puts $channel $stderr
    close $channel
    if {$failed} {
        append output \n $stderr
        set code [dict get $status -errorcode]
        switch -- [lindex $code 0] {
            CHILDKILLED - CHILDSUSP {
                error "$who: ngspice was stopped by [lindex $code 2] on $deck"
            }
            CHILDSTATUS {
                error "$who: ngspice exited with status [lindex $code 2] on $deck:\
                    [string range $output end-400 end]"
            }
            default {
                error "$who: cannot run ngspice on $deck: $output"
            }
        }
    }
    foreach line [split $output\n$stderr \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [string match "*no such command*" $line]} {
            error "$who: ngspice reported an error on $deck: [string trim $line]"
        }

        # refuse an operating point that ngspice took from a transient
        if {[string match "*Transient op started*" $line]} {
            error "$who: ngspice found no operating point on $deck by Newton, gmin or source stepping"
        }

        # refuse a solver other than the one that char/options.spice asks for
        if {[regexp {Using (.*) as Direct Linear Solver} $line -> solver] && $solver ne "KLU"} {
            error "$who: ngspice solved $deck with $solver, not KLU"
        }
    }
    return $output
}

# Read the name = value lines that meas and print write
#
# Returns a dict of name to value. A measure that ngspice reports as
# failed, or prints as nan or inf, is left out, so that the caller finds it
# missing.
proc hadra::spice::values {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
                dict set values $name $value
            }
        }
    }
    return $values
}

# Return one value, or fail
proc hadra::spice::value {values name who} {
    if {![dict exists $values $name]} {
        error "$who: measure $name is missing from the ngspice output"
    }
    return [dict get $values $name]
}

# Read the port order of a cell from a netlist
proc hadra::spice::ports {netlist cell who} {
    if {![file readable $netlist]} {
        error "$who: cannot read netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" [string trim $line] -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$who: netlist $netlist has no subckt $cell"
}

# Return the nodes of one cell instance in port order
#
# VPWR and VPB take the supply node and VGND and VNB ground. inputs is a
# dict of each input to its node, and output k of the model takes the
# node STEM_k. Every input and output of the model must be a port, and
# every port must have a role.
proc hadra::spice::nodes {ports model supply inputs stem who} {
    set cell [dict get $model module]
    set outputs [dict get $model outputs]
    foreach name [concat [dict get $model inputs] $outputs] {
        if {$name ni $ports} {
            error "$who: the netlist of $cell has no port $name"
        }
    }
    set nodes {}
    foreach port $ports {
        if {$port in {VPWR VPB}} {
            lappend nodes $supply
        } elseif {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {[dict exists $inputs $port]} {
            lappend nodes [dict get $inputs $port]
        } elseif {$port in $outputs} {
            lappend nodes ${stem}_[lsearch -exact $outputs $port]
        } else {
            error "$who: port $port of $cell has no role"
        }
    }
    return $nodes
}
