# Timing at a bare port

# OpenSTA reads a port that no SDC constrains at 0 ns and 0 pF, under the
# first entry of every hadra table, and extrapolates without a warning.
# This script times one cell with its inputs and output bare and sets each
# arc's delay against the first entry of its Liberty table. It then gives
# the input slews of the sampler under block/sampler.sdc with the driving
# cell's own input at 0 ns, as OpenSTA takes it, and at the first entry.
#
#     tclsh benches/bare_port.tcl ?CELL? ?LIBERTY?
#
# The defaults are hadra_xor2_2 and lib/hadra__tt_025C_0v50.lib. Run it
# from the repository root with sta on PATH.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]
cd $root

# Run OpenSTA on a script and return its output, failing on any warning
proc sta_output {script} {
    if {[catch {exec sta -no_init -exit $script 2>@1} output]} {
        error "bare_port: sta failed: $output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} $line]} {
            error "bare_port: sta printed '$line'"
        }
    }
    return $output
}

# Write a file
proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Return the first value of a Liberty table
proc first_entry {library cell related sense edge} {
    set found {}
    foreach table [hadra::liberty::delay_tables $library $cell] {
        if {[dict get $table related] eq $related && [dict get $table sense] eq $sense
                && [dict get $table edge] eq $edge} {
            lappend found [lindex [dict get $table table values] 0 0]
        }
    }
    if {[llength $found] != 1} {
        error "bare_port: [llength $found] $sense $edge tables of $cell from $related where one was expected"
    }
    return [lindex $found 0]
}

# Return the first entries of a Liberty table's index
proc first_index {library cell} {
    set table [dict get [lindex [hadra::liberty::delay_tables $library $cell] 0] table]
    list [lindex [dict get $table index_1] 0] [lindex [dict get $table index_2] 0]
}

# Return the rise and fall slews of one pin of the sampler at one corner
proc sampler_slews {folder liberty sdc pin} {
    set script [file join $folder sampler.tcl]
    write_text $script [join [list [list read_liberty $liberty] {read_verilog rtl/sampler.v} \
        {link_design sampler} [list source $sdc] [list report_slews -digits 4 $pin]] \n]
    set output [sta_output $script]
    if {![regexp -line "^[string map {/ \\/} $pin] \\^ (\\S+):(\\S+) v (\\S+):(\\S+)$" $output -> rise_min rise_max fall_min fall_max]} {
        error "bare_port: no slews of $pin in '$output'"
    }
    list $rise_max $fall_max
}

# Time one cell with every port bare and set each arc against its table
proc bare_arcs {cell liberty folder} {
    # read the cell's pins and tables
    puts "bare_port: reading $liberty"
    set library [hadra::liberty::read $liberty]
    if {[dict get $library attributes time_unit] ne "1ns"} {
        error "bare_port: $liberty gives time in [dict get $library attributes time_unit], not 1ns"
    }
    set group [hadra::liberty::child $library cell $cell]
    set inputs {}
    set outputs {}
    foreach pin [hadra::liberty::children $group pin] {
        set name [lindex [dict get $pin names] 0]
        switch -- [hadra::liberty::attribute $pin direction] {
            input {lappend inputs $name}
            output {lappend outputs $name}
        }
    }
    lassign [first_index $library $cell] first_slew first_load
    puts "bare_port: $cell has inputs [join $inputs {, }] and outputs [join $outputs {, }],\
        and its index starts at $first_slew ns and $first_load pF"


    # Time the cell alone with every port bare
    set connections [join [lmap name [list {*}$inputs {*}$outputs] {format ".%s(%s)" $name $name}] {, }]
    write_text [file join $folder bare.v] [join [list \
        "module bare ([join [concat [lmap name $inputs {list input wire $name}] [lmap name $outputs {list output wire $name}]] {, }]);" \
        "    $cell cell ($connections);" \
        "endmodule"] \n]
    set lines [list [list read_liberty $liberty] [list read_verilog [file join $folder bare.v]] {link_design bare}]
    foreach input $inputs {
        foreach output $outputs {
            lappend lines [list report_dcalc -from cell/$input -to cell/$output -digits 4]
        }
    }
    write_text [file join $folder bare.tcl] [join $lines \n]
    puts "bare_port: timing $cell at 0 ns and 0 pF in OpenSTA"
    set output [sta_output [file join $folder bare.tcl]]

    # Read each arc's delay from report_dcalc
    set arcs {}
    set arc ""
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\^|v) -> (\S+) (\^|v)$} $line -> from from_edge to to_edge]} {
            set arc [list $from $from_edge $to $to_edge]
        } elseif {$arc ne "" && [regexp {^Delay = (\S+)$} $line -> delay]} {
            if {[dict exists $arcs $arc]} {
                error "bare_port: two delays for $arc"
            }
            dict set arcs $arc $delay
            set arc ""
        }
    }
    if {[dict size $arcs] != 4 * [llength $inputs] * [llength $outputs]} {
        error "bare_port: [dict size $arcs] arcs read from report_dcalc where\
            [expr {4 * [llength $inputs] * [llength $outputs]}] were expected"
    }

    # Set each delay against the table's first entry
    puts "| arc | OpenSTA at 0 ns, 0 pF (ns) | first entry (ns) | under the first entry |"
    puts "|---|---|---|---|"
    set shortfalls {}
    set worst ""
    dict for {arc delay} $arcs {
        lassign $arc from from_edge to to_edge
        set sense [expr {$from_edge eq $to_edge ? "positive_unate" : "negative_unate"}]
        set edge [expr {$to_edge eq "^" ? "rise" : "fall"}]
        set entry [first_entry $library $cell $from $sense $edge]
        set under [expr {100.0 * ($entry - $delay) / $entry}]
        lappend shortfalls $under
        if {$worst eq "" || $delay > [lindex $worst 1]} {
            set worst [list $arc $delay $entry $under]
        }
        puts [format "| %s %s to %s %s | %.2f | %.2f | %.1f %% |" $from $from_edge $to $to_edge $delay $entry $under]
    }
    set shortfalls [lsort -real $shortfalls]
    lassign $worst arc delay entry under
    puts [format "bare_port: %s at 0 ns and 0 pF lies %.1f to %.1f %% under the first entry,\
        and its slowest arc, %s, gives %.2f ns against %.2f ns, %.1f %% under" \
        $cell [lindex $shortfalls 0] [lindex $shortfalls end] "[lrange $arc 0 1] to [lrange $arc 2 3]" $delay $entry $under]
}

# Set the input slews of the sampler with the driving cell's input at 0 ns
# against those with it at the first entry, at each corner
proc driving_input {folder} {
    # Drive the sampler's inputs with the SDC's cell at 0 ns and at the first entry
    set text [read [set channel [open block/sampler.sdc r]]][close $channel]
    if {![regexp -line {^set_driving_cell (.*) \[all_inputs\]$} $text -> driving]} {
        error "bare_port: block/sampler.sdc has no set_driving_cell line on all inputs"
    }
    puts "| corner | driving cell's input (ns) | x0/A rise (ns) | x0/A fall (ns) |"
    puts "|---|---|---|---|"
    foreach path [lsort [glob lib/hadra__*.lib]] {
        set corner [lindex [split [file rootname [file tail $path]] _] 2]
        lassign [first_index [hadra::liberty::read $path] [lindex [regexp -inline -- {-lib_cell (\S+)} $driving] 1]] slew
        set at_entry [file join $folder entry.sdc]
        write_text $at_entry "source block/sampler.sdc\nset_driving_cell $driving\
            -input_transition_rise $slew -input_transition_fall $slew \[all_inputs\]"
        set bare [sampler_slews $folder $path block/sampler.sdc x0/A]
        set entry [sampler_slews $folder $path $at_entry x0/A]
        puts "| $corner | 0 | [join $bare { | }] |"
        puts "| $corner | $slew | [join $entry { | }] |"
        set change 0.0
        foreach a $bare b $entry {
            set change [expr {max($change, abs($a - $b) / $b * 100.0)}]
        }
        puts [format "bare_port: at %s the driving cell's input at 0 ns moves the slew at x0/A by %.3f %% at most" $corner $change]
    }
}

# take the cell and Liberty from the command line
lassign [list hadra_xor2_2 lib/hadra__tt_025C_0v50.lib] cell liberty
if {[llength $argv] > 2} {
    puts "usage: tclsh benches/bare_port.tcl ?CELL? ?LIBERTY?"
    exit 1
}
if {[llength $argv] > 0} {
    set cell [lindex $argv 0]
}
if {[llength $argv] > 1} {
    set liberty [lindex $argv 1]
}
set folder [file join /tmp bare_port-[pid]]
file mkdir $folder
try {
    bare_arcs $cell $liberty $folder
    driving_input $folder
} finally {
    file delete -force $folder
}
