# Specify writer tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root char specify.tcl]
set cases [file join $root tests cases]
cd $root

# Return the text of a file
proc text_of {path} {
    set channel [open $path r]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# paths
set two_groups [hadra::liberty::read [file join $cases liberty_two_groups.lib]]

test specify-1.1 {the longer middle entry of two groups on one path is taken, in either order} -body {
    list [hadra::specify::paths $two_groups positive_first] [hadra::specify::paths $two_groups negative_first]
} -result {{{A X 120.0 130.0}} {{A X 120.0 130.0}}}

test specify-1.2 {a cell that is not in the library fails} -body {
    hadra::specify::paths $two_groups missing_cell
} -returnCodes error -result {liberty: 0 groups cell (missing_cell) where one was expected}

test specify-1.3 {block writes one line per path to four places} -body {
    join [hadra::specify::block {{A X 120.0 130.0} {B X 238.37949 0.00005}}] \n
} -result [join [list "    $hadra::specify::marker" "    specify" \
    "        (A => X) = (120.0000, 130.0000);" "        (B => X) = (238.3795, 0.0001);" "    endspecify"] \n]

# insert
set xor2_text [text_of [file join $root cells hadra_xor2_1 hadra_xor2_1.v]]
set new_block [hadra::specify::block {{A X 1.5 2.5} {B X 3.5 4.5}}]

test specify-2.1 {an earlier block is replaced, and only its delays change} -body {
    set text [hadra::specify::insert $xor2_text $new_block]
    set old_lines [split $xor2_text \n]
    set new_lines [split $text \n]
    set changed {}
    foreach old $old_lines new $new_lines {
        if {$old ne $new} {
            lappend changed [string trim $new]
        }
    }
    list [llength $old_lines] [llength $new_lines] [regexp -all -line {^\s*specify$} $text] $changed
} -result {30 30 1 {{(A => X) = (1.5000, 2.5000);} {(B => X) = (3.5000, 4.5000);}}}

test specify-2.2 {inserting the same block twice gives the same text} -body {
    set once [hadra::specify::insert $xor2_text $new_block]
    expr {[hadra::specify::insert $once $new_block] eq $once}
} -result 1

test specify-2.3 {a model without a block gets one ahead of endmodule} -body {
    set text [hadra::specify::insert [text_of [file join $cases function_xor3.v]] $new_block]
    set lines [split $text \n]
    set end [lsearch -exact $lines endmodule]
    list [regexp -all -line {^\s*specify$} $text] [string trim [lindex $lines [expr {$end - 1}]]] \
        [string trim [lindex $lines [expr {$end - 5}]]] [lindex $lines [expr {$end - 6}]]
} -result {1 endspecify {// path delays in ns from the typical Liberty at its middle slew and load, written by char/specify.tcl} {}}

test specify-2.4 {a specify block that char/specify.tcl did not write is refused} -body {
    hadra::specify::insert [text_of [file join $cases specify_foreign.v]] $new_block
} -returnCodes error -result {specify: the model holds a specify block that char/specify.tcl did not write}

test specify-2.5 {a model without endmodule is refused} -body {
    hadra::specify::insert [text_of [file join $cases specify_no_endmodule.v]] $new_block
} -returnCodes error -result {specify: the model has no endmodule}

test specify-2.6 {a marked block without endspecify is refused} -body {
    set text [string map [list "    endspecify\n" ""] $xor2_text]
    hadra::specify::insert $text $new_block
} -returnCodes error -result {specify: the model's specify block has no endspecify}

# the committed models against the committed typical Liberty
#
# Each path delay of cells/NAME/NAME.v must be the middle entry (middle
# slew, middle load) of its cell_rise and cell_fall, the longest where
# timing groups share the path, to 1e-4 ns.

# Read the specify delays of a model as a dict of {related output} to {rise fall}
proc model_delays {path} {
    set delays [dict create]
    foreach line [split [text_of $path] \n] {
        if {[regexp {^\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*(\S+)\s*,\s*(\S+)\s*\)\s*;\s*$} $line \
                -> related output rise fall]} {
            foreach value [list $rise $fall] {
                if {![regexp {^[0-9]+\.[0-9]+$} $value]} {
                    error "$path: '$value' is not a delay in '[string trim $line]'"
                }
            }
            if {[dict exists $delays [list $related $output]]} {
                error "$path: $related to $output is given twice"
            }
            dict set delays [list $related $output] [list $rise $fall]
        } elseif {[string match *=>* $line]} {
            error "$path: cannot read '[string trim $line]'"
        }
    }
    return $delays
}

# Read the middle entries of a cell from a Liberty group tree
proc liberty_delays {library cell} {
    set delays [dict create]
    set group [hadra::liberty::child $library cell $cell]
    foreach pin [hadra::liberty::children $group pin] {
        set output [lindex [dict get $pin names] 0]
        foreach timing [hadra::liberty::children $pin timing] {
            set key [list [hadra::liberty::attribute $timing related_pin] $output]
            set pair [expr {[dict exists $delays $key] ? [dict get $delays $key] : {0.0 0.0}}]
            foreach kind {cell_rise cell_fall} place {0 1} {
                set tables [hadra::liberty::children $timing $kind]
                if {[llength $tables] != 1} {
                    error "$cell: a timing group from [lindex $key 0] holds [llength $tables] $kind tables"
                }
                set rows [dict get [hadra::liberty::table $library [lindex $tables 0]] values]
                set middle [lindex $rows [expr {[llength $rows] / 2}] [expr {[llength [lindex $rows 0]] / 2}]]
                lset pair $place [expr {max([lindex $pair $place], $middle)}]
            }
            dict set delays $key $pair
        }
    }
    return $delays
}

test specify-3.1 {every specify delay of the committed models is the middle entry of the typical Liberty} -body {
    set library [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]]
    set liberty_cells [lmap group [hadra::liberty::children $library cell] {lindex [dict get $group names] 0}]
    set compared 0
    foreach cell [cell_names $root] {
        set model [model_delays [file join $root cells $cell $cell.v]]
        if {$cell ni $liberty_cells} {
            if {[dict size $model]} {
                error "$cell has specify delays but no cell in the Liberty"
            }
            continue
        }
        set expected [liberty_delays $library $cell]
        if {[lsort [dict keys $model]] ne [lsort [dict keys $expected]]} {
            error "$cell: the model has paths [dict keys $model], the Liberty [dict keys $expected]"
        }
        dict for {key pair} $expected {
            foreach edge {rise fall} want $pair got [dict get $model $key] {
                puts [format "    %s %s to %s %s: model %s ns, Liberty %.6g ns" $cell {*}$key $edge $got $want]
                if {abs($got - $want) > 1e-4} {
                    error "$cell: $key $edge is $got ns in the model and $want ns in the Liberty"
                }
                incr compared
            }
        }
    }
    set compared
} -result 48

test specify-3.2 {the model reader refuses a garbled delay} -setup {
    set folder [scratch specify-garbled]
    file mkdir $folder
    set path [file join $folder garbled.v]
    set channel [open $path w]
    if {![regsub {(\(A => X\) = \()(\d+)\.(\d)} $xor2_text {\1\2.\3x} garbled]} {
        error "no (A => X) delay to garble in the model of hadra_xor2_1"
    }
    puts $channel $garbled
    close $channel
} -body {
    model_delays $path
} -cleanup {
    file delete -force $folder
} -returnCodes error -match regexp -result {garbled\.v: '\d+\.\dx\d*' is not a delay in '\(A => X\) = \(\d+\.\dx\d*, \d+\.\d+\);'}

cleanupTests
