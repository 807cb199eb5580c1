# Kit bench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root benches kit.tcl]
set cases [file join $root tests cases]
cd $root
set xor2_model [hadra::function::read_model [file join $root cells hadra_xor2_1 hadra_xor2_1.v]]
set xor2_instances [drive::instances $xor2_model [hadra::function::arcs $xor2_model]]

# Build the values of a clean run of the XOR2 instances
#
# Every edge reaches its rail with a 200 ns delay, draws 2 fC from its
# supply over a 4000 ns window with 0.1 pA standing and 1.5 fC through
# its input. Every leakage state draws 10 pA from the supply.
proc clean_values {} {
    global xor2_instances
    set values [dict create]
    foreach instance $xor2_instances {
        set tag [dict get $instance tag]
        set rail [expr {[dict get $instance edge] eq "rise" ? 0.5 : 0.0}]
        dict set values x$tag $rail
        dict set values e$tag $rail
        dict set values d$tag 2.0e-07
        dict set values q$tag [expr {-2.0e-15 - 1.0e-13 * 4.0e-6}]
        dict set values s$tag -1.0e-13
        dict set values c$tag [expr {[dict get $instance start] ? 1.5e-15 : -1.5e-15}]
        dict set values g$tag 0.0
    }
    for {set k 0} {$k < 4} {incr k} {
        dict set values ls$k -1.0e-11
        dict set values la${k}_0 0.0
        dict set values la${k}_1 0.0
    }
    return $values
}

# Reduce values to rounded figures
proc reduce {values} {
    global xor2_model xor2_instances
    set figures [kit::figures $values $xor2_model $xor2_instances 0.5 4000]
    dict map {name value} [dict remove $figures stuck] {
        if {[string is double -strict $value]} {
            format %.4f $value
        } else {
            set value
        }
    }
}

# figures of a clean run
test kit-1.1 {a clean run gives its figures} -body {
    reduce [clean_values]
} -result {delay_ns 200.0000 energy_fj 1.0000 leakage_pw 5.0000 capacitance_ff 3.0000}

test kit-1.2 {an input held high counts in the leakage} -body {
    dict get [reduce [dict replace [clean_values] la3_0 -2.0e-11]] leakage_pw
} -result 7.5000

# does not switch
test kit-2.1 {0.049 V short of the high rail at the end of a rise is a number} -body {
    dict get [reduce [dict replace [clean_values] e0_rise 0.451]] delay_ns
} -result 200.0000

test kit-2.2 {0.051 V short of the high rail at the end of a rise does not switch} -body {
    set values [dict replace [clean_values] e0_rise 0.449]
    list [reduce $values] [dict get [kit::figures $values $xor2_model $xor2_instances 0.5 4000] stuck]
} -result {{delay_ns {does not switch} energy_fj {does not switch} leakage_pw 5.0000 capacitance_ff 3.0000}\
    {{A to X with B=0 (rise) ends at 0.449 V, not within 0.050 V of 0.50 V}}}

test kit-2.3 {0.049 V above the low rail at the end of a fall is a number} -body {
    dict get [reduce [dict replace [clean_values] e3_fall 0.049]] energy_fj
} -result 1.0000

test kit-2.4 {0.051 V above the low rail at the end of a fall does not switch} -body {
    dict get [reduce [dict replace [clean_values] e3_fall 0.051]] energy_fj
} -result {does not switch}

test kit-2.5 {an output that never passes half the supply does not switch} -body {
    set values [dict remove [dict replace [clean_values] x1_fall 0.25] d1_fall]
    list [dict get [reduce $values] delay_ns] \
        [dict get [kit::figures $values $xor2_model $xor2_instances 0.5 4000] stuck]
} -result {{does not switch} {{A to X with B=1 (fall) never passes 0.250 V}}}

test kit-2.6 {a rise that never passes half the supply has no worst delay} -body {
    kit::worst_delay [dict replace [clean_values] x2_rise 0.25] $xor2_instances 0.5
} -result {}

# worst delay
test kit-3.1 {the worst delay is taken when the first edge is slower} -body {
    kit::worst_delay [dict replace [clean_values] d0_rise 3.5e-07 d3_fall 3.0e-07] $xor2_instances 0.5
} -result 350.0

test kit-3.2 {the worst delay is taken when the last edge is slower} -body {
    kit::worst_delay [dict replace [clean_values] d0_rise 3.0e-07 d3_fall 3.5e-07] $xor2_instances 0.5
} -result 350.0

test kit-3.3 {a delay that is not positive fails} -body {
    kit::worst_delay [dict replace [clean_values] d2_fall 0.0] $xor2_instances 0.5
} -returnCodes error -result {kit: B to X with A=0 (fall) has a delay that is not positive}

# missing and garbled measures
test kit-4.1 {a missing delay fails where the output crosses} -body {
    reduce [dict remove [clean_values] d1_rise]
} -returnCodes error -result {kit: measure d1_rise is missing from the ngspice output}

test kit-4.2 {a missing end level fails} -body {
    reduce [dict remove [clean_values] e2_rise]
} -returnCodes error -result {kit: measure e2_rise is missing from the ngspice output}

test kit-4.3 {a missing leakage current fails} -body {
    reduce [dict remove [clean_values] la2_1]
} -returnCodes error -result {kit: measure la2_1 is missing from the ngspice output}

test kit-4.4 {a garbled charge in the ngspice output fails} -body {
    set text [join [lmap {name value} [clean_values] {
        expr {$name eq "q0_fall" ? "q0_fall = -2.0e-1x5" : "$name = $value"}
    }] \n]
    reduce [hadra::spice::values $text]
} -returnCodes error -result {kit: measure q0_fall is missing from the ngspice output}

test kit-4.5 {no edges fail} -body {
    kit::figures [clean_values] $xor2_model {} 0.5 4000
} -returnCodes error -result {kit: no edges to reduce}

# table
test kit-5.1 {a stuck figure has no ratio} -body {
    set hadra {delay_ns 187.3 energy_fj 1.057 leakage_pw 0.0002216 capacitance_ff 2.589 area_um2 12.512 window_ns 410998}
    set kit {delay_ns {does not switch} energy_fj {does not switch} leakage_pw 0.02203 capacitance_ff 1.962 area_um2 8.7584 window_ns 2000000}
    lrange [kit::table hadra_xor2_1 sky130_fd_sc_hd__xor2_1 $hadra $kit] 2 end
} -result {{| worst delay (ns) | 187.3 | does not switch | - |}\
    {| energy per output transition (fJ) | 1.057 | does not switch | - |}\
    {| leakage (pW) | 0.0002216 | 0.02203 | 0.0101 |}\
    {| input capacitance (fF) | 2.589 | 1.962 | 1.32 |}\
    {| area (um2) | 12.51 | 8.758 | 1.43 |}\
    {| window (ns) | 410998 | 2000000 |  |}}

# kit netlist
test kit-6.1 {one subckt is copied from a kit netlist} -setup {
    set folder [scratch kit-copy]
    file mkdir $folder
} -body {
    set path [kit::copy_subckt [file join $cases kit_library.spice] kit_inv_1 [file join $folder inv.spice]]
    hadra::spice::ports $path kit_inv_1 kit
} -cleanup {
    file delete -force $folder
} -result {A VGND VNB VPB VPWR Y}

test kit-6.2 {a cell missing from the kit netlist fails} -body {
    kit::copy_subckt [file join $cases kit_library.spice] kit_inv_2 [scratch kit-absent]
} -returnCodes error -match glob -result {kit: netlist */kit_library.spice has no subckt kit_inv_2}

test kit-6.3 {a subckt without .ends fails} -body {
    kit::copy_subckt [file join $cases kit_library.spice] kit_inv_1_open [scratch kit-open]
} -returnCodes error -match glob -result {kit: subckt kit_inv_1_open in */kit_library.spice has no .ends}

test kit-6.4 {a kit that is not installed fails} -setup {
    set saved [array get env PDK]
    set env(PDK) nokit
} -body {
    kit::library
} -cleanup {
    unset env(PDK)
    array set env $saved
} -returnCodes error -match glob -result {kit: netlist */nokit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice not found}

test kit-6.5 {ports are connected by name in the kit's order} -body {
    kit::nodes {VGND X A VPWR B VNB VPB} $xor2_model [lindex $xor2_instances 2]
} -result {0 out1_rise_0 in1_rise p1_rise high 0 p1_rise}

test kit-6.6 {a port without a role fails} -body {
    kit::check_ports {A B VGND VNB VPB VPWR X SLEEP} $xor2_model kit_xor2
} -returnCodes error -result {kit: port SLEEP of kit_xor2 has no role}

test kit-6.7 {a missing port fails} -body {
    kit::check_ports {A VGND VNB VPB VPWR X} $xor2_model kit_xor2
} -returnCodes error -result {kit: kit_xor2 has no port B}

# kit pins by role
set lingh_model [hadra::function::read_model [file join $root cells hadra_lingh_1 hadra_lingh_1.v]]
set lingh_pins {A2 A1 B2 A2 A1 B1 B1 B2 H X}

# Wrap the case's AND-OR cell and return the wrapper's lines
proc wrapped {pins {cell kit_ao22_1}} {
    global cases lingh_model
    set folder [scratch kit-wrap]
    file mkdir $folder
    set path [kit::copy_subckt [file join $cases kit_and_or.spice] $cell [file join $folder ao22.spice]]
    try {
        set name [kit::wrap $path $cell $lingh_model $pins]
        set channel [open $path r]
        set lines [lrange [split [string trim [read $channel]] \n] end-2 end]
        close $channel
        return [list $name {*}$lines]
    } finally {
        file delete -force $folder
    }
}

test kit-7.1 {a wrapper gives each kit pin its hadra role} -body {
    wrapped $lingh_pins
} -result {kit_ao22_1_pins {.subckt kit_ao22_1_pins A1 A2 B1 B2 H VGND VNB VPB VPWR} {xkit A2 B2 A1 B1 VGND VNB VPB VPWR H kit_ao22_1} .ends}

test kit-7.2 {two hadra pins on one kit pin fail} -body {
    wrapped {A2 A1 B2 A1 A1 B1 B1 B2 H X}
} -returnCodes error -result {kit: B2 and A2 both take port A1 of kit_ao22_1}

test kit-7.3 {a kit pin that no hadra pin takes fails} -body {
    wrapped $lingh_pins kit_ao22_sleep
} -returnCodes error -result {kit: port SLEEP of kit_ao22_sleep has no role}

test kit-7.4 {a role that the kit cell lacks fails} -body {
    wrapped {A2 A1 B2 A2 A1 B1 B1 B3 H X}
} -returnCodes error -result {kit: kit_ao22_1 has no port B3 for B1}

# The kit's a22o gives X = A1 & A2 | B1 & B2, its o22a
# X = (A1 | A2) & (B1 | B2), its a211o X = A1 & A2 | B1 | C1 and its
# o211a X = (A1 | A2) & B1 & C1, from the kit's cell descriptions.
proc kit_function {cell levels} {
    dict with levels {
        switch -- $cell {
            sky130_fd_sc_hd__a22o_1 {return [expr {($A1 & $A2) | ($B1 & $B2)}]}
            sky130_fd_sc_hd__o22a_1 {return [expr {($A1 | $A2) & ($B1 | $B2)}]}
            sky130_fd_sc_hd__a211o_1 {return [expr {($A1 & $A2) | $B1 | $C1}]}
            sky130_fd_sc_hd__o211a_1 {return [expr {($A1 | $A2) & $B1 & $C1}]}
        }
    }
    error "no function for $cell"
}

test kit-7.5 {through its pins each kit cell gives the hadra function in every state} -body {
    set wrong {}
    foreach {hadra_cell kit_cells maps} $kit::pairs {
        if {![llength $maps]} {
            continue
        }
        if {[llength $kit_cells] == 1} {
            set maps [list $maps]
        }
        set model [hadra::function::cell_model $root $hadra_cell kit-7.5]
        set checked 0
        foreach kit_cell $kit_cells pins $maps {
            set output [lindex [lmap {name role} $pins {if {$role ne "X"} continue; set name}] 0]
            set tree [dict get $model expressions $output]
            foreach state [hadra::function::states [dict get $model inputs]] {
                set levels [dict create]
                dict for {name level} $state {
                    if {[dict exists $pins $name]} {
                        dict set levels [dict get $pins $name] $level
                    }
                }
                if {[kit_function $kit_cell $levels] != [hadra::function::evaluate $tree $state]} {
                    lappend wrong "$hadra_cell $output $state"
                }
            }
            incr checked
        }
        if {$checked != [llength [dict get $model outputs]]} {
            lappend wrong "$hadra_cell: $checked of [llength [dict get $model outputs]] outputs checked"
        }
    }
    set wrong
} -result {}

# two kit cells in one wrapper, with the two-output valency-3 model
set rq3_model [hadra::function::read_model [file join $cases function_rq3.v]]
set rq3_maps {{RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X} {QTOP B1 QMID C1 RFLEX A1 QBOT A2 Q X}}

proc wrapped_several {maps} {
    global cases rq3_model
    set folder [scratch kit-wrap-several]
    file mkdir $folder
    set path [kit::copy_subckts [file join $cases kit_valency3.spice] {kit_a211o_1 kit_o211a_1} \
        [file join $folder valency3.spice]]
    try {
        set name [kit::wrap_several $path {kit_a211o_1 kit_o211a_1} $rq3_model $maps]
        set channel [open $path r]
        set lines [lrange [split [string trim [read $channel]] \n] end-3 end]
        close $channel
        return [list $name {*}$lines]
    } finally {
        file delete -force $folder
    }
}

test kit-8.1 {a wrapper of two kit cells gives each kit pin its hadra role} -body {
    wrapped_several $rq3_maps
} -result {kit_a211o_1_kit_o211a_1_pins {.subckt kit_a211o_1_kit_o211a_1_pins RTOP RMID RBOT QFLEX QTOP QMID QBOT RFLEX R Q VGND VNB VPB VPWR} {x0 QFLEX RBOT RTOP RMID VGND VNB VPB VPWR R kit_a211o_1} {x1 RFLEX QBOT QTOP QMID VGND VNB VPB VPWR Q kit_o211a_1} .ends}

test kit-8.2 {an output that both kit cells drive fails} -body {
    wrapped_several {{RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X} {QTOP B1 QMID C1 RFLEX A1 QBOT A2 R X}}
} -returnCodes error -result {kit: 2 kit cells drive R, not one}

test kit-8.3 {an output that no kit cell drives fails} -body {
    wrapped_several {{RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X} {QTOP B1 QMID C1 RFLEX A1 QBOT A2 RTOP X}}
} -returnCodes error -result {kit: 0 kit cells drive Q, not one}

test kit-8.4 {an input that no kit cell takes fails} -body {
    wrapped_several {{RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X} {QTOP B1 QMID C1 RFLEX A1 RTOP A2 Q X}}
} -returnCodes error -result {kit: no kit cell takes QBOT}

test kit-8.5 {a kit port that no hadra pin takes fails} -body {
    wrapped_several {{RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X} {QTOP B1 QMID C1 RFLEX A1 Q X}}
} -returnCodes error -result {kit: port A2 of kit_o211a_1 has no role}

test kit-8.6 {a name that is no pin of the model fails} -body {
    wrapped_several {{RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X} {QTOP B1 QMID C1 RFLEX A1 QBOT A2 Q X QX A1}}
} -returnCodes error -result {kit: QX is no pin of function_rq3}


# leakage of many states in decks of their own
#
# The kit's a211o_1 under the pin names of hadra_r3_1 has 16 states,
# which the bench holds in its deck of edges. Four leakage decks of four
# states each must give the mean leakage of the one deck within 0.1 % at
# ss, where the two differed by 0.012 %.
test kit-9.1 {leakage decks of four states give the leakage of the deck of edges} -setup {
    set folder [scratch kit-leakage-decks]
    file mkdir $folder
    set saved $hadra::char::most_states_together
} -body {
    set model [hadra::function::cell_model $root hadra_r3_1 test]
    set netlist [kit::copy_subckt [kit::library] sky130_fd_sc_hd__a211o_1 [file join $folder a211o.spice]]
    set cell [kit::wrap $netlist sky130_fd_sc_hd__a211o_1 $model {RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X}]
    set ports [hadra::spice::ports $netlist $cell test]
    set header [hadra::corner::header [file join $folder header.spice] ss -40 0.5]
    set options [file join $root char options.spice]
    kit::deck [file join $folder states.sp] $cell $model $ports {} 0.5 1.0 0.1 $header $netlist $options
    set whole [hadra::spice::values [hadra::spice::run [file join $folder states.sp] test]]
    set hadra::char::most_states_together 4
    set decks [kit::leakage_decks [file join $folder apart] $cell $model $ports 0.5 $header $netlist $options]
    set apart [dict create]
    foreach deck $decks {
        set apart [dict merge $apart [hadra::spice::values [hadra::spice::run $deck test]]]
    }
    set found [lmap values [list $whole $apart] {kit::leakage $values [dict get $model inputs] 0.5}]
    lassign $found one many
    puts [format "    one deck %.6g pW, %d decks %.6g pW, %+.4f %%" $one [llength $decks] $many \
        [expr {100.0 * ($many - $one) / $one}]]
    list [llength $decks] [expr {abs($many - $one) < 1e-3 * $one && $one > 0}]
} -cleanup {
    set hadra::char::most_states_together $saved
    file delete -force $folder
} -result {4 1}

cleanupTests
