# Corner headers and names

namespace eval hadra::corner {
    variable processes {tt ss ff sf fs}
}

# Return the Liberty name of a corner, as the kit names its files
#
# For example tt, 25 C and 0.5 V give hadra__tt_025C_0v50, and ss, -40 C
# and 0.5 V give hadra__ss_n40C_0v50.
proc hadra::corner::lib_name {process temp vdd} {
    variable processes
    if {$process ni $processes} {
        error "corner: process '$process' is not one of $processes"
    }
    foreach {name value} [list temperature $temp supply $vdd] {
        if {![string is double -strict $value]} {
            error "corner: $name '$value' is not a number"
        }
    }
    if {$temp != round($temp)} {
        error "corner: temperature $temp is not a whole number of degrees"
    }
    set degrees [expr {round($temp)}]
    if {$degrees < 0} {
        set degrees_text [format n%02d [expr {-$degrees}]]
    } else {
        set degrees_text [format %03d $degrees]
    }
    set millivolts [expr {round($vdd * 1000)}]
    if {$millivolts <= 0 || abs($millivolts - $vdd * 1000) > 1e-6} {
        error "corner: supply $vdd V is not a positive whole number of mV"
    }
    return [format "hadra__%s_%sC_%dv%02d" $process $degrees_text \
        [expr {$millivolts / 1000}] [expr {($millivolts % 1000) / 10}]]
}

# Return the kit's model library
proc hadra::corner::model_library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "corner: PDK_ROOT is not set"
    }
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set library [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "corner: model library $library not found"
    }
    return $library
}

# Return the header lines of one corner
#
# The section's includes are written out in place of `.lib FILE tt`, as
# sign-off writes its headers, because ngspice 45 takes 9 s to load the
# section through .lib and under half a second from the includes.
proc hadra::corner::header_lines {process temp vdd} {
    variable processes
    if {$process ni $processes} {
        error "corner: process '$process' is not one of $processes"
    }
    set library [model_library]
    set channel [open $library r]
    set text [read $channel]
    close $channel

    set lines [list "* $process"]
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ".lib $process"} {
            set inside 1
        } elseif {!$inside} {
            continue
        } elseif {$line eq ".endl $process"} {
            set inside 2
            break
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> file]} {
            lappend lines ".include [file join [file dirname $library] $file]"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        } elseif {$line ne "" && ![string match {\**} $line]} {
            error "corner: $library: cannot read '$line' in section $process"
        }
    }
    if {$inside != 2} {
        error "corner: $library has no complete section $process"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return $lines
}

# Write the header of one corner to a file
proc hadra::corner::header {path process temp vdd} {
    set lines [header_lines $process $temp $vdd]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
