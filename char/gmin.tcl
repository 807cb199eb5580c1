# gmin agreement check

namespace eval hadra::gmin {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Read a file whole
proc hadra::gmin::slurp {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Parse a SPICE number
#
# Returns the value, or an error for anything that is not a positive
# number with at most one scale suffix.
proc hadra::gmin::number {text where} {
    variable scales
    set value ""
    if {[string is double -strict $text]} {
        set value $text
    } elseif {[regexp -nocase {^([-+0-9.eE]+)(t|g|meg|k|m|u|n|p|f)$} $text -> mantissa suffix]
              && [string is double -strict $mantissa]} {
        set value [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    }
    if {$value eq "" || $value <= 0} {
        error "$where: gmin value '$text' is garbled"
    }
    return [expr {double($value)}]
}

# Pick the one gmin out of option words
#
# found is a list of {value where} pairs; two unequal values are refused.
proc hadra::gmin::one {found path} {
    if {![llength $found]} {
        error "$path sets no gmin"
    }
    lassign [lindex $found 0] first where
    foreach item [lrange $found 1 end] {
        lassign $item value other
        if {abs($value - $first) > 1e-9 * abs($first)} {
            error "$path sets two gmin values: $first ($where) and $value ($other)"
        }
    }
    return $first
}

# Find gmin words in an options string
proc hadra::gmin::words {text where} {
    set found {}
    regsub -all {\s*=\s*} $text = text
    foreach word [split $text " \t,"] {
        if {$word eq ""} {
            continue
        }
        set parts [split $word =]
        if {[string tolower [lindex $parts 0]] ne "gmin"} {
            continue
        }
        if {[llength $parts] != 2} {
            error "$where: gmin word '$word' is garbled"
        }
        lappend found [list [number [lindex $parts 1] $where] $where]
    }
    return $found
}

# Read gmin from the sign-off configuration
proc hadra::gmin::from_toml {path} {
    set text [slurp $path]
    set table ""
    set sections 0
    set options ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }

        # follow the table headers
        if {[regexp {^\[\[?\s*([^\]]*?)\s*\]\]?\s*(#.*)?$} $line -> name]} {
            set table $name
            if {$table eq "spice"} {
                incr sections
            }
            continue
        }
        if {$table ne "spice"} {
            continue
        }

        # take the options string
        if {![regexp {^(\S+?)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: unparsed line in \[spice\]: '$line'"
        }
        if {$key ne "options"} {
            continue
        }
        if {$options ne ""} {
            error "$path:$number: options is set twice in \[spice\]"
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $value -> body]} {
            set options [list [subst -nocommands -novariables $body] $number]
        } elseif {[regexp {^'([^']*)'\s*(#.*)?$} $value -> body]} {
            set options [list $body $number]
        } else {
            error "$path:$number: options in \[spice\] is not a one-line string: $value"
        }
    }
    if {$sections == 0} {
        error "$path has no \[spice\] section"
    }
    if {$sections > 1} {
        error "$path has $sections \[spice\] sections"
    }
    if {$options eq ""} {
        error "$path has no options in \[spice\]"
    }
    lassign $options body number
    return [one [words $body $path:$number] $path]
}

# Read gmin from the simulator options
proc hadra::gmin::from_spice {path} {
    set text [slurp $path]

    # join continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # collect option lines
    #
    # Inside a .control block the option command sets gmin as well, so
    # those lines count too.
    set found {}
    set control 0
    foreach item $lines {
        lassign $item number line
        regsub {\s[$;].*$} $line "" line
        set keyword [string tolower [lindex [split $line] 0]]
        if {$keyword eq ".control"} {
            set control 1
            continue
        }
        if {$keyword eq ".endc"} {
            set control 0
            continue
        }
        set pattern [expr {$control ? {^option(?:\s+(.*))?$} : {^\.opt(?:ion|ions)?(?:\s+(.*))?$}}]
        if {![regexp -nocase $pattern $line -> body]} {
            continue
        }
        lappend found {*}[words $body $path:$number]
    }
    return [one $found $path]
}

# Check that both files set the same gmin
proc hadra::gmin::check {toml spice} {
    set configured [from_toml $toml]
    set simulated [from_spice $spice]
    if {abs($configured - $simulated) > 1e-9 * abs($configured)} {
        error "$configured in $toml but $simulated in $spice"
    }
    return $configured
}

# Run as a script
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[llength $::argv] > 2} {
        puts "gmin: usage: tclsh char/gmin.tcl \[TOML\] \[SPICE\]"
        exit 1
    }
    set toml [lindex [concat $::argv [list [file join $root signoff hadra.toml]]] 0]
    set spice [lindex [concat [lrange $::argv 1 1] [list [file join $root char options.spice]]] 0]
    if {[catch {hadra::gmin::check $toml $spice} value]} {
        puts "gmin: $value"
        exit 1
    }
    puts "gmin: $value in both"
}
