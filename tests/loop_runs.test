# Sizing loop runs

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root sizing loop.tcl]
set cases [file join $root tests cases]

# Return the start vector of a cell's settings with some groups changed
proc start_with {cell changes} {
    set settings [hadra::loop::settings $cell]
    set groups [hadra::loop::groups $cell]
    set sizes [hadra::loop::vector $groups \
        [lmap name [dict keys $groups] {dict get $settings start $name}] {}]
    dict for {group w} $changes {
        dict set sizes $group w $w
    }
    return $sizes
}

# Measure one candidate and print what it gave
proc measure {cell folder sizes} {
    set result [hadra::loop::evaluate $cell $folder $sizes [hadra::loop::settings $cell]]
    set row [hadra::loop::row 1 all_pfet_01v8 $result]
    puts "  $cell [dict get $row vector]: feasible [dict get $row feasible],\
        J [dict get $row j_fj_ns], [dict get $row reason]"
    return $row
}

# Return the widths of the committed CDL of a cell
proc cdl_widths {root cell} {
    set channel [open [file join $root cells $cell $cell.cdl] r]
    set widths [regexp -all -inline -line {^X\S+ .* w=(\S+)} [read $channel]]
    close $channel
    return [lmap {line w} $widths {set w}]
}

# candidates
test loop_runs-1.1 {a candidate with widths other than the committed ones extracts and is feasible} -setup {
    set folder [scratch loop-moved]
} -body {
    set sizes [start_with hadra_xor2_1 {nor_a_p 0.74 aoi_c_p 0.69}]
    set row [measure hadra_xor2_1 $folder $sizes]
    set widths [lmap {group entry} $sizes {dict get $entry w}]
    list [dict get $row feasible] [expr {$widths ne [cdl_widths $::root hadra_xor2_1]}] \
        [file isfile [file join $folder hadra_xor2_1.spice]]
} -cleanup {
    file delete -force $folder
} -result {yes 1 1}

test loop_runs-1.2 {the first all-pfet_01v8 hadra_xor2_1 is infeasible at fs and 100 C} -setup {
    set folder [scratch loop-first]
} -body {
    set row [measure hadra_xor2_1 $folder \
        [hadra::apply::read_sizes [file join $cases loop xor2_1_first_sizes.tcl]]]
    list [dict get $row feasible] [dict get $row j_fj_ns] [dict get $row full_rail] [dict get $row reason]
} -cleanup {
    file delete -force $folder
} -result {no inf fail {full rail: hadra_xor2_1 with A=1 B=1 holds X at 0.089 V at fs, 100 C, not within 0.050 V of 0.00 V}}

test loop_runs-1.3 {the 0.42/0.42 um pfet_01v8_lvt inverter is logged infeasible at fs} -setup {
    set folder [scratch loop-lvt-inverter]
} -body {
    set model [hadra::function::read_model [file join $cases skew_lvt_inv.v]]
    set result [hadra::loop::screen_netlist $folder $model [file join $cases skew_lvt_inv.spice] {}]
    set row [hadra::loop::row 1 lvt_inverter $result]
    list [dict get $row feasible] [dict get $row j_fj_ns] [dict get $row reason]
} -cleanup {
    file delete -force $folder
} -result {no inf {screen: skew_lvt_inv with A=1 holds Y at 0.494 V at fs, -40 C, not within 0.050 V of 0.00 V}}

test loop_runs-1.4 {each pfet_01v8_lvt pattern of hadra_xor2_1 is refused by its screen with corner and level} -setup {
    set folder [scratch loop-screen]
} -body {
    set settings [hadra::loop::settings hadra_xor2_1]
    set groups [hadra::loop::groups hadra_xor2_1]
    set start [lmap name [dict keys $groups] {dict get $settings start $name}]
    set reasons {}
    dict for {pattern lvt} [dict get $settings patterns] {
        if {![llength $lvt]} {
            continue
        }
        set result [hadra::loop::screen hadra_xor2_1 $pattern $lvt $groups $start [file join $folder $pattern]]
        puts "  $pattern: [dict get $result reason]"
        lappend reasons [regexp {^screen: hadra_xor2_1 with A=[01] B=[01] holds X at 0\.[0-9]{3} V at (ff|sf|fs), (-40|25|100) C} \
            [dict get $result reason]]
    }
    set reasons
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Write a stand-in ngspice that crashes
proc crashing_ngspice {folder} {
    file mkdir $folder
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\necho 'stand-in ngspice: segmentation fault' >&2\nexit 139"
    close $channel
    file attributes $path -permissions 0755
}

test loop_runs-1.5 {a crash of ngspice gives an infeasible row and the next candidate still runs} -setup {
    set folder [scratch loop-crash]
    crashing_ngspice [file join $folder bin]
    set saved $::env(PATH)
    set ::env(PATH) [file join $folder bin]:$::env(PATH)
    set hadra::loop::cell hadra_xor2_1
    set hadra::loop::rows {}
    set hadra::loop::evaluated 0
    set hadra::loop::budget 2
    set hadra::loop::log_path [file join $folder log.csv]
} -body {
    set candidates [list [start_with hadra_xor2_1 {}] [start_with hadra_xor2_1 {nor_a_n 0.44}]]
    set rows [hadra::loop::visit all_pfet_01v8 $candidates [hadra::loop::settings hadra_xor2_1] $folder 2]
    lmap row [hadra::loop::read_log [file join $folder log.csv]] {
        list [dict get $row feasible] [dict get $row j_fj_ns] \
            [string match "tt: sizing: ngspice exited with status 139 *" [dict get $row reason]]
    }
} -cleanup {
    set ::env(PATH) $saved
    file delete -force $folder
} -result {{no inf 1} {no inf 1}}

test loop_runs-1.6 {doubled input pull-ups are not preferred for their input charge alone} -setup {
    set folder [scratch loop-double]
} -body {
    # the four pull-ups whose gates are A or B, at 0.48 um and doubled
    set narrow [start_with hadra_xor2_1 {nor_a_p 0.48 nor_b_p 0.48 aoi_a_p 0.48 aoi_b_p 0.48}]
    set wide [start_with hadra_xor2_1 {nor_a_p 0.96 nor_b_p 0.96 aoi_a_p 0.96 aoi_b_p 0.96}]
    set figures [dict create]
    foreach name {narrow wide} {
        set logged [measure hadra_xor2_1 [file join $folder $name] [set $name]]

        # the figure of a cell driven at its pins by an ideal ramp: energy
        # without the input inverters, times the delay from the pin
        set pin_figure [expr {([dict get $logged energy_fj] - [dict get $logged input_fj]) \
            * [dict get $logged pin_delay_ns]}]
        dict set figures $name [list [dict get $logged j_fj_ns] $pin_figure [dict get $logged input_fj]]
        puts [format "  %s: J %.1f fJ ns, pin-driven figure %.1f fJ ns, input inverters %.3f fJ" $name \
            {*}[dict get $figures $name]]
    }
    lassign [dict get $figures narrow] narrow_j narrow_pin narrow_input
    lassign [dict get $figures wide] wide_j wide_pin wide_input
    list [expr {$wide_j > $narrow_j}] [expr {$wide_pin < $narrow_pin}] [expr {$wide_input > $narrow_input}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test loop_runs-1.7 {a hadra_xor2_2 candidate at half the weaker load slope is kept and one just over is refused} -setup {
    set folder [scratch loop-drive]
    rename hadra::sizing::slopes saved_slopes
    proc hadra::sizing::slopes {folder model netlist corner} {
        # stand-in drive bench: every slope at the set share of the weaker cell's
        set share $::drive_share
        return [dict create slope_rise_ns_per_ff [expr {$share * 20.0}] slope_fall_ns_per_ff [expr {$share * 10.0}]]
    }
} -body {
    set settings [dict replace [hadra::loop::settings hadra_xor2_2] reference_slopes \
        {tt {slope_rise_ns_per_ff 20.0 slope_fall_ns_per_ff 10.0} ss {slope_rise_ns_per_ff 20.0 slope_fall_ns_per_ff 10.0}}]
    set sizes [hadra::apply::read_sizes [file join $root cells hadra_xor2_2 sizes.tcl]]
    set verdicts {}
    foreach share {0.5 0.501} {
        set ::drive_share $share
        set result [hadra::loop::evaluate hadra_xor2_2 [file join $folder $share] $sizes $settings]
        puts "  share $share: [dict get $result feasible] [dict get $result reason]"
        lappend verdicts [dict get $result feasible] [dict get $result reason]
    }
    set verdicts
} -cleanup {
    rename hadra::sizing::slopes {}
    rename saved_slopes hadra::sizing::slopes
    file delete -force $folder
} -result {yes {} no {drive: rise slope 10.02 ns/fF at tt is 0.501 of hadra_xor2_1's 20 ns/fF, over 0.5}}

# the loop itself
test loop_runs-2.1 {a short run on hadra_xor2_1 passes its starting simplex and its first stop test} -setup {
    set folder [scratch loop-short]
} -body {
    set settings [hadra::loop::settings hadra_xor2_1]
    set count [dict get $settings short_count]
    set result [run tclsh [file join $root sizing loop.tcl] size hadra_xor2_1 --count $count --out $folder]
    puts [string trimright [dict get $result stdout]]
    set rows [hadra::loop::read_log [file join $folder hadra_xor2_1.csv]]
    set searched [lsearch -all -inline -index 1 [lmap row $rows {list [dict get $row index] [dict get $row pattern] \
        [dict get $row feasible] [dict get $row vector]}] all_pfet_01v8]
    set screened [lsearch -all -inline [lmap row $rows {dict get $row reason}] "screen: *"]
    set committed [join [lmap {group w} [concat {*}[lmap w [cdl_widths $root hadra_xor2_1] {list x $w}]] {set w}]]
    set moved 0
    foreach entry $searched {
        if {[lindex $entry 2] eq "yes" && [lmap pair [lindex $entry 3] {lindex [split $pair =] 1}] ne $committed} {
            incr moved
        }
    }
    list [dict get $result code] [llength $searched] [expr {$count > [dict size [hadra::loop::groups hadra_xor2_1]] + 1}] \
        [regexp {all_pfet_01v8 round 1 stopped \(count spent\)} [dict get $result stdout]] \
        [llength $screened] [expr {$moved >= 10}] \
        [file isfile [file join $folder hadra_xor2_1.sizes.tcl]]
} -cleanup {
    file delete -force $folder
} -result {0 14 1 1 2 1 1}

# second simulations of the loop's figures
#
# tests/cases/loop/check_edge.sp drives the committed hadra_xor2_1 through
# inverters of its own, apart from sizing/bench.tcl, and measures the rise
# of X on A with B at 0. The loop's figures of that edge must lie within
# 2 % of the deck's and nearer them than the loop's fall of the same arc.
set committed_rows [dict create]

# Measure the committed width vector of a cell once for this file
#
# The drive bench is left out, because these tests read delays, energy
# and leakage only, and `make resim` runs the whole measurement.
proc committed_row {cell} {
    global committed_rows root
    if {![dict exists $committed_rows $cell]} {
        set folder [scratch loop-committed-$cell]
        lassign [hadra::loop::committed [file join $root cells $cell sizes.tcl]] sizes
        set settings [dict replace [hadra::loop::settings $cell] reference ""]
        set result [hadra::loop::evaluate $cell $folder $sizes $settings]
        dict set committed_rows $cell [dict replace $result folder $folder]
    }
    return [dict get $committed_rows $cell]
}

# Return the loop's figures of one arc and edge
proc loop_arc {result name edge} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc name] eq $name && [dict get $arc edge] eq $edge} {
            return $arc
        }
    }
    error "no arc $name $edge"
}

test loop_runs-3.1 {delay, pin delay, pin slew and energy of one edge against a deck of its own} -setup {
    set folder [scratch loop-check-edge]
    file mkdir $folder
    file copy [file join $cases loop check_edge.sp] [file join $root char options.spice] $folder
    hadra::corner::header [file join $folder header.spice] tt 25 0.5
} -body {
    set result [committed_row hadra_xor2_1]
    set channel [open [file join $folder cell.spice] w]
    puts $channel ".include [file join [dict get $result folder] hadra_xor2_1.spice]"
    close $channel
    set values [hadra::spice::values [hadra::spice::run [file join $folder check_edge.sp] "edge deck"]]
    set rise [loop_arc $result {A to X with B=0} rise]
    set fall [loop_arc $result {A to X with B=0} fall]
    set verdicts {}
    foreach {deck_name loop_name scale} {delay delay_ns 1e9 pin_delay pin_delay_ns 1e9 pin_slew pin_slew_ns 1e9
            energy energy_j 1} {
        set deck_value [expr {[hadra::spice::value $values $deck_name "edge deck"] * $scale}]
        set own [dict get $rise $loop_name]
        set other [dict get $fall $loop_name]
        set off [expr {($own - $deck_value) / $deck_value}]
        puts [format "  %s: loop %.4g, deck %.4g, %+.2f %%, loop fall %.4g" $loop_name $own $deck_value \
            [expr {100 * $off}] $other]
        lappend verdicts [expr {abs($off) <= 0.02 && abs($own - $deck_value) < abs($other - $deck_value)}]
    }
    set verdicts
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

# every cell that the loop sizes
set sized [lsort [lmap path [glob -directory [file join $root sizing] hadra_*.tcl] {
    file rootname [file tail $path]
}]]

test loop_runs-3.2 {the loop's leakage of each committed cell lies within 1 % of the typical Liberty} -body {
    set library [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]]
    lmap cell $sized {
        set result [committed_row $cell]
        set liberty [hadra::liberty::attribute [hadra::liberty::child $library cell $cell] cell_leakage_power]
        set own [dict get $result leakage_pw]
        puts [format "  %s: loop %.4f pW, Liberty %.4f pW" $cell $own $liberty]
        expr {abs($own - $liberty) <= 0.01 * $liberty}
    }
} -result [lrepeat [llength $sized] 1]

# the loop's pin delay against the Liberty at the same slew and load
#
# Each test returns the arc groups whose pin delay lies more than 5 % from
# the typical Liberty, as name, edge and offset, and those whose pin slew
# lies off the Liberty's table, as name, edge and slew.
foreach cell $sized {
    test loop_runs-3.3.$cell "the pin delays of the committed $cell lie within 5 % of the Liberty" -body {
        set result [committed_row $cell]
        set offsets [hadra::loop::liberty_offsets \
            [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]] $cell [dict get $result arcs]]
        set over {}
        foreach offset $offsets {
            puts "  [hadra::loop::offset_line $offset]"
            if {![hadra::loop::off_liberty $offset]} {
                continue
            }
            if {[dict exists $offset outside]} {
                lappend over [format "%s %s slew %.4g ns off the table" [dict get $offset name] \
                    [dict get $offset edge] [dict get $offset pin_slew_ns]]
            } else {
                lappend over [format "%s %s %+.2f %%" [dict get $offset name] [dict get $offset edge] \
                    [expr {100 * [dict get $offset offset]}]]
            }
        }
        set over
    } -result {}
}

# the same edge from a straight ramp at the loop's pin slew
#
# tests/cases/loop/ramp_edge.sp drives A of the committed hadra_xor2_1 with
# a straight ramp of the slew that the loop measured at the pin, so that
# the gap between the loop's pin delay and the Liberty can be laid to the
# shape of the inverter's output.
test loop_runs-3.4 {a straight ramp at the loop's pin slew gives the Liberty's delay} -setup {
    set folder [scratch loop-ramp-edge]
    file mkdir $folder
    file copy [file join $cases loop ramp_edge.sp] [file join $root char options.spice] $folder
    hadra::corner::header [file join $folder header.spice] tt 25 0.5
} -body {
    set result [committed_row hadra_xor2_1]
    set rise [loop_arc $result {A to X with B=0} rise]
    set slew [dict get $rise pin_slew_ns]
    set channel [open [file join $folder cell.spice] w]
    puts $channel ".include [file join [dict get $result folder] hadra_xor2_1.spice]"
    puts $channel ".param slew = [format %.4e [expr {$slew * 1e-9}]]"
    close $channel
    set values [hadra::spice::values [hadra::spice::run [file join $folder ramp_edge.sp] "ramp deck"]]
    set ramp [expr {[hadra::spice::value $values pin_delay "ramp deck"] * 1e9}]
    set offsets [hadra::loop::liberty_offsets [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]] \
        hadra_xor2_1 [list $rise]]
    set liberty [dict get [lindex $offsets 0] liberty_ns]
    puts [format "  at %.4g ns slew: ramp %.4g ns, Liberty %.4g ns, inverter %.4g ns" $slew $ramp $liberty \
        [dict get $rise pin_delay_ns]]
    list [expr {abs($ramp / $liberty - 1) <= 0.02}] [expr {[dict get $rise pin_delay_ns] > 1.04 * $ramp}]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# one input state's leakage against a deck of its own
#
# loop_runs-3.2 holds the loop's mean leakage to the Liberty's, but both
# come from the same leakage lines and reducer, so a fault in those passes.
# tests/cases/loop/leak_op.sp takes the operating point of the committed
# hadra_xor2_1 with A = 0 and B = 1 from ideal sources of its own, and the
# power from its supply current must lie within 5 % of the loop's figure
# for that state and of the tt Liberty's leakage_power group "!A&B".
set leakage_tolerance 0.05

# Return the power of the deck's supply current, in W
proc deck_leakage {values vdd} {
    set current [hadra::spice::value $values supply_a "leakage deck"]
    return [expr {-$vdd * $current}]
}

# Compare a leakage with a reference
#
# Returns 1 when own lies within tolerance of reference, as a share of it.
# Either figure at or below zero fails, so that a wrong sign cannot pass.
proc leakage_agrees {own reference tolerance} {
    foreach {name value} [list own $own reference $reference] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "leakage: $name '$value' is not a power above zero"
        }
    }
    return [expr {abs($own - $reference) <= $tolerance * $reference}]
}

# Return the leakage of the one leakage_power group of a cell with this when, in W
proc liberty_state_leakage {library cell when} {
    set unit [hadra::liberty::attribute $library leakage_power_unit]
    if {$unit ne "1pW"} {
        error "leakage: leakage_power_unit is $unit, not 1pW"
    }
    set found {}
    foreach group [hadra::liberty::children [hadra::liberty::child $library cell $cell] leakage_power] {
        if {[dict exists [dict get $group attributes] when] && [hadra::liberty::attribute $group when] eq $when} {
            lappend found [hadra::liberty::attribute $group value]
        }
    }
    if {[llength $found] != 1} {
        error "leakage: $cell has [llength $found] leakage_power groups with when \"$when\" where one was expected"
    }
    return [expr {[lindex $found 0] * 1e-12}]
}

test loop_runs-3.5 {the leakage of hadra_xor2_1 at A=0 B=1 lies within 5 % of a deck of its own} -setup {
    set folder [scratch loop-leak-op]
    file mkdir $folder
    file copy [file join $cases loop leak_op.sp] [file join $root char options.spice] $folder
    hadra::corner::header [file join $folder header.spice] tt 25 0.5
} -body {
    set result [committed_row hadra_xor2_1]
    set netlist [file join [dict get $result folder] hadra_xor2_1.spice]

    # check the port order that the deck's instance line assumes
    set ports [hadra::spice::ports $netlist hadra_xor2_1 "leakage deck"]
    if {$ports ne {A B VGND VNB VPB VPWR X}} {
        error "leakage deck: hadra_xor2_1 has ports $ports, not A B VGND VNB VPB VPWR X"
    }
    set channel [open [file join $folder cell.spice] w]
    puts $channel ".include $netlist"
    close $channel
    set values [hadra::spice::values [hadra::spice::run [file join $folder leak_op.sp] "leakage deck"]]
    set x [hadra::spice::value $values x_v "leakage deck"]
    puts [format "  deck: I(vpwr) %.5g A, n-well %.3g A, B source %.3g A, X at %.4f V" \
        [hadra::spice::value $values supply_a "leakage deck"] [hadra::spice::value $values well_a "leakage deck"] \
        [hadra::spice::value $values input_b_a "leakage deck"] $x]

    # P = -VDD x I(vpwr) = -0.5 V x -7.4277e-12 A = 3.7139e-12 W, as the deck
    # gave on the committed hadra_xor2_1
    set deck [deck_leakage $values 0.5]
    set loop [dict get [dict get $result leakage_states] {A 0 B 1}]
    set liberty [liberty_state_leakage [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]] \
        hadra_xor2_1 !A&B]
    puts [format "  A=0 B=1: deck %.4f pW, loop %.4f pW (%+.2f %%), Liberty !A&B %.4f pW (%+.2f %%)" \
        [expr {$deck * 1e12}] [expr {$loop * 1e12}] [expr {100 * ($loop / $deck - 1)}] \
        [expr {$liberty * 1e12}] [expr {100 * ($liberty / $deck - 1)}]]
    list [expr {abs($x - 0.5) <= 0.05}] [leakage_agrees $loop $deck $leakage_tolerance] \
        [leakage_agrees $liberty $deck $leakage_tolerance]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test loop_runs-3.6 {the leakage comparison passes 5 % and refuses just over it, a factor of 2 and a wrong sign} -body {
    set deck [deck_leakage [hadra::spice::values "supply_a = -7.4277e-12\n"] 0.5]
    set verdicts {}
    foreach factor {1 1.049 1.051 0.951 0.949 2 0.5} {
        set own [expr {$factor * $deck}]
        set verdict [leakage_agrees $own $deck $leakage_tolerance]
        puts [format "  %.5g W against %.5g W: %d" $own $deck $verdict]
        lappend verdicts $verdict
    }
    foreach {own reference} [list [expr {-$deck}] $deck $deck [expr {-$deck}] 0 $deck $deck nan] {
        set code [catch {leakage_agrees $own $reference $leakage_tolerance} message]
        puts "  $own against $reference: $message"
        lappend verdicts $code
    }
    set verdicts
} -result {1 1 0 1 0 0 0 1 1 1 1}

test loop_runs-3.7 {a missing or garbled print of the leakage deck fails} -body {
    lmap text {"well_a = 5.4e-16\nx_v = 0.5\n" "supply_a = -7.4277e-12x\n" "supply_a = nan\n"
            "supply_a =\n" ""} {
        set code [catch {deck_leakage [hadra::spice::values $text] 0.5} message]
        puts "  [string map [list \n |] $text]: $message"
        set code
    }
} -result {1 1 1 1 1}

test loop_runs-3.8 {a when that no leakage_power group or two groups name fails} -body {
    set library [hadra::liberty::read [file join $root lib hadra__tt_025C_0v50.lib]]
    set twice [hadra::liberty::parse "library (x) \{\n leakage_power_unit : \"1pW\";\n cell (c) \{\n\
        leakage_power () \{\n when : \"!A&B\";\n value : 1;\n \}\n\
        leakage_power () \{\n when : \"!A&B\";\n value : 2;\n \}\n \}\n\}" twice]
    set other_unit [hadra::liberty::parse "library (x) \{\n leakage_power_unit : \"1nW\";\n cell (c) \{\n\
        leakage_power () \{\n when : \"!A&B\";\n value : 1;\n \}\n \}\n\}" other_unit]
    set verdicts {}
    foreach {tree cell when} [list $library hadra_xor2_1 B&!A $library hadra_xor2_1 !B&A \
            $library hadra_xor2_1 !a&b $twice c !A&B $other_unit c !A&B] {
        set code [catch {liberty_state_leakage $tree $cell $when} message]
        puts "  $cell $when: $message"
        lappend verdicts $code
    }
    set verdicts
} -result {1 1 1 1 1}

# the characteriser's figure of the loop's drive against the loop's own
#
# char/characterise.tcl starts each slew index at the least pin slew that
# the loop's inverter gives any cell, measured in a deck of its own. The
# loop measures the same pins in its bench, beside leakage, noise and the
# other inputs' inverters.
test loop_runs-3.9 {the characteriser's least pin slew of hadra_xor2_1 lies within 2 % of the loop's} -setup {
    set folder [scratch loop-driver-slew]
    file mkdir $folder
} -body {
    set result [committed_row hadra_xor2_1]
    set least ""
    foreach arc [dict get $result arcs] {
        if {$least eq "" || [dict get $arc pin_slew_ns] < [dict get $least pin_slew_ns]} {
            set least $arc
        }
    }
    set setup [hadra::char::setup_from [hadra::function::read_model [file join $root cells hadra_xor2_1 hadra_xor2_1.v]] \
        [file join [dict get $result folder] hadra_xor2_1.spice] [hadra::char::corner tt] $folder]
    set driver [hadra::char::driver_slew $setup $folder]
    puts [format "  loop %.4g ns on %s (%s), characteriser %.4g ns on %s" [dict get $least pin_slew_ns] \
        [dict get $least name] [dict get $least edge] [dict get $driver slew_ns] [dict get $driver arc]]
    expr {abs([dict get $driver slew_ns] / [dict get $least pin_slew_ns] - 1) <= 0.02}
} -cleanup {
    file delete -force $folder
} -result 1

foreach {cell result} $committed_rows {
    file delete -force [dict get $result folder]
}

cleanupTests
