# Cell function tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root char function.tcl]
set cases [file join $root tests cases]
cd $root

# Read a case model
proc model {name} {
    global cases
    return [hadra::function::read_model [file join $cases $name.v]]
}

# Return the arcs of one pin, one a line
proc pin_arcs {model pin} {
    set found {}
    foreach arc [hadra::function::arcs $model] {
        if {[lindex $arc 0] eq $pin} {
            lappend found $arc
        }
    }
    return $found
}

# committed models
test function-1.1 {the model of hadra_xor2_1 reads as X = A ^ B} -body {
    set model [hadra::function::read_model cells/hadra_xor2_1/hadra_xor2_1.v]
    dict with model {
        list $module $inputs $outputs $power $expressions
    }
} -result {hadra_xor2_1 {A B} X {VPWR VGND VPB VNB} {X {xor {pin A} {pin B}}}}

test function-1.2 {the model of hadra_xor2_2 reads as X = A ^ B} -body {
    set model [hadra::function::read_model cells/hadra_xor2_2/hadra_xor2_2.v]
    dict with model {
        list $module $inputs $outputs $power $expressions
    }
} -result {hadra_xor2_2 {A B} X {VPWR VGND VPB VNB} {X {xor {pin A} {pin B}}}}

test function-1.3 {the XOR2 arcs are both senses of each input} -body {
    hadra::function::arcs [hadra::function::read_model cells/hadra_xor2_2/hadra_xor2_2.v]
} -result {{A X {B 0} positive} {A X {B 1} negative} {B X {A 0} positive} {B X {A 1} negative}}

test function-1.4 {the tap cell has no signals and no arcs} -body {
    set model [hadra::function::read_model cells/hadra_tap_1/hadra_tap_1.v]
    list [dict get $model inputs] [dict get $model outputs] [hadra::function::arcs $model]
} -result {{} {} {}}

test function-1.5 {the model of hadra_r3_1 reads as R = RTOP | RMID | QFLEX & RBOT} -body {
    set model [hadra::function::read_model cells/hadra_r3_1/hadra_r3_1.v]
    dict with model {
        list $module $inputs $outputs $power $expressions
    }
} -result {hadra_r3_1 {QFLEX RBOT RMID RTOP} R {VPWR VGND VPB VNB}\
    {R {or {or {pin RTOP} {pin RMID}} {and {pin QFLEX} {pin RBOT}}}}}

test function-1.6 {QFLEX and RBOT of hadra_r3_1 switch R only with each other high and RTOP and RMID low} -body {
    set model [hadra::function::read_model cells/hadra_r3_1/hadra_r3_1.v]
    list [pin_arcs $model QFLEX] [pin_arcs $model RBOT] [llength [pin_arcs $model RTOP]]
} -result {{{QFLEX R {RBOT 1 RMID 0 RTOP 0} positive}} {{RBOT R {QFLEX 1 RMID 0 RTOP 0} positive}} 3}

test function-1.7 {the model of hadra_rq3_1 reads as R and Q of the valency-3 cell} -body {
    set model [hadra::function::read_model cells/hadra_rq3_1/hadra_rq3_1.v]
    dict with model {
        list $module $inputs $outputs $power $expressions
    }
} -result {hadra_rq3_1 {QBOT QFLEX QMID QTOP RBOT RFLEX RMID RTOP} {Q R} {VPWR VGND VPB VNB}\
    {Q {and {and {pin QTOP} {pin QMID}} {or {pin RFLEX} {pin QBOT}}}\
    R {or {or {pin RTOP} {pin RMID}} {and {pin QFLEX} {pin RBOT}}}}}

test function-1.8 {RFLEX of hadra_rq3_1 switches Q alone, and QFLEX switches R alone} -body {
    set model [hadra::function::read_model cells/hadra_rq3_1/hadra_rq3_1.v]
    list [pin_arcs $model RFLEX] [pin_arcs $model QFLEX] \
        [llength [hadra::function::arcs $model]]
} -result {{{RFLEX Q {QBOT 0 QMID 1 QTOP 1} positive}} {{QFLEX R {RBOT 1 RMID 0 RTOP 0} positive}} 16}

# expressions
test function-2.1 {& binds tighter than ^, and ^ tighter than |} -body {
    hadra::function::parse "A | B ^ C & D" {A B C D} here
} -result {or {pin A} {xor {pin B} {and {pin C} {pin D}}}}

test function-2.2 {?: groups to the right and ~ and ! both negate} -body {
    hadra::function::parse "~A ? B : !C ? D : E" {A B C D E} here
} -result {mux {not {pin A}} {pin B} {mux {not {pin C}} {pin D} {pin E}}}

test function-2.3 {the evaluator gives the truth table of A & ~B | C} -body {
    set tree [hadra::function::parse "A & ~B | C" {A B C} here]
    lmap state [hadra::function::states {A B C}] {hadra::function::evaluate $tree $state}
} -result {0 1 0 1 1 1 0 1}

test function-2.4 {the evaluator refuses a state without a level for every input} -body {
    hadra::function::evaluate [hadra::function::parse "A ^ B" {A B} here] {A 1}
} -returnCodes error -result {no level for input B}

test function-2.5 {a garbled expression fails} -body {
    lmap text {"A &" "(A ^ B" "A ? B" "A B" "A + B" ""} {
        list [catch {hadra::function::parse $text {A B} cell.v:4} message] $message
    }
} -result {{1 {cell.v:4: garbled expression 'A &': it ends after an operator}}\
    {1 {cell.v:4: garbled expression '(A ^ B': a ( without its )}}\
    {1 {cell.v:4: garbled expression 'A ? B': a ? without its :}}\
    {1 {cell.v:4: garbled expression 'A B': 'B' where the expression should end}}\
    {1 {cell.v:4: garbled expression 'A + B': cannot read '+ B'}}\
    {1 {cell.v:4: empty expression}}}

# arc finder
test function-3.1 {each input of X = A ^ B ^ C has 4 side states} -body {
    set model [model function_xor3]
    lmap pin {A B C} {llength [pin_arcs $model $pin]}
} -result {4 4 4}

test function-3.2 {A of X = A ^ B ^ C follows the parity of B and C} -body {
    join [pin_arcs [model function_xor3] A] \n
} -result {A X {B 0 C 0} positive
A X {B 0 C 1} negative
A X {B 1 C 0} negative
A X {B 1 C 1} positive}

test function-3.3 {C of X = A ^ B ^ C has A and B as its sides} -body {
    join [pin_arcs [model function_xor3] C] \n
} -result {C X {A 0 B 0} positive
C X {A 0 B 1} negative
C X {A 1 B 0} negative
C X {A 1 B 1} positive}

test function-3.4 {A1 switches H only with B1 high and A2 and B2 not both high} -body {
    join [pin_arcs [model function_lingh] A1] \n
} -result {A1 H {A2 0 B1 1 B2 0} positive
A1 H {A2 0 B1 1 B2 1} positive
A1 H {A2 1 B1 1 B2 0} positive}

test function-3.5 {B2 switches H only with A2 high and A1 and B1 not both high} -body {
    join [pin_arcs [model function_lingh] B2] \n
} -result {B2 H {A1 0 A2 1 B1 0} positive
B2 H {A1 0 A2 1 B1 1} positive
B2 H {A1 1 A2 1 B1 0} positive}

test function-3.6 {every input of the AND-OR has 3 positive arcs} -body {
    set model [model function_lingh]
    lmap pin {A1 A2 B1 B2} {
        list $pin [llength [pin_arcs $model $pin]] \
            [lsort -unique [lmap arc [pin_arcs $model $pin] {lindex $arc 3}]]
    }
} -result {{A1 3 positive} {A2 3 positive} {B1 3 positive} {B2 3 positive}}

test function-3.7 {the select of S = H ? (X ^ P) : X switches S only with P high, in both senses} -body {
    join [pin_arcs [model function_ssel] H] \n
} -result {H S {X 0 P 1} positive
H S {X 1 P 1} negative}

test function-3.8 {X of the sum select inverts only with H and P high} -body {
    join [pin_arcs [model function_ssel] X] \n
} -result {X S {H 0 P 0} positive
X S {H 0 P 1} positive
X S {H 1 P 0} positive
X S {H 1 P 1} negative}

test function-3.9 {each output of a two-output model takes its sides from its own support} -body {
    set model [model function_rq3]
    list [join [pin_arcs $model RTOP] \n] [join [pin_arcs $model RFLEX] \n]
} -result {{RTOP R {RMID 0 RBOT 0 QFLEX 0} positive
RTOP R {RMID 0 RBOT 0 QFLEX 1} positive
RTOP R {RMID 0 RBOT 1 QFLEX 0} positive}\
    {RFLEX Q {QTOP 1 QMID 1 QBOT 0} positive}}

test function-3.10 {an input named but never able to switch its output gives no arc} -body {
    set tree [hadra::function::parse "A & ~A | B" {A B} here]
    hadra::function::output_arcs $tree Y {A B}
} -result {{B Y {} positive}}

# model reader
test function-4.1 {a specify block is skipped} -body {
    dict get [model function_lingh] expressions
} -result {H {or {and {pin A2} {pin B2}} {and {pin A1} {pin B1}}}}

test function-4.2 {an assign over two lines and a port line of several names are read} -body {
    set model [model function_rq3]
    list [dict get $model inputs] [dict get $model outputs] [dict get $model expressions Q]
} -result {{RTOP RMID RBOT QFLEX QTOP QMID QBOT RFLEX} {R Q}\
    {and {and {pin QTOP} {pin QMID}} {or {pin RFLEX} {pin QBOT}}}}

test function-4.3 {a missing model fails} -body {
    model function_missing
} -returnCodes error -match glob -result {*function_missing.v not found}

test function-4.4 {an unparsed line inside the module fails} -body {
    model function_unparsed
} -returnCodes error -match glob -result {*function_unparsed.v:20: cannot read 'wire n1;' in module function_unparsed}

test function-4.5 {an unparsed line in the port list fails} -body {
    model function_reg_port
} -returnCodes error -match glob -result {*function_reg_port.v:9: cannot read 'input  reg  E,' in the port list}

test function-4.6 {an output without an assign fails} -body {
    model function_no_assign
} -returnCodes error -match glob -result {*function_no_assign.v:9: output Y has no assign}

test function-4.7 {an output with two assigns fails} -body {
    model function_two_assigns
} -returnCodes error -match glob -result {*function_two_assigns.v:21: a second assign to X}

test function-4.8 {an assign to an input fails} -body {
    model function_assign_input
} -returnCodes error -match glob -result {*function_assign_input.v:21: assign to A, which is not an output}

test function-4.9 {a garbled expression in a model fails} -body {
    model function_garbled
} -returnCodes error -match glob -result {*function_garbled.v:20: garbled expression 'A ^ & B': '&' where a signal should be}

test function-4.10 {an unknown signal in a model fails} -body {
    model function_unknown
} -returnCodes error -match glob -result {*function_unknown.v:20: unknown signal C in 'A ^ C'}

test function-4.11 {a specify block without endspecify fails} -body {
    model function_open_specify
} -returnCodes error -match glob -result {*function_open_specify.v:22: specify without endspecify}

test function-4.12 {a netlist in place of a model fails on its first line} -body {
    hadra::function::read_model [file join $cases drive_no_xor2_2.spice]
} -returnCodes error -match glob -result {*drive_no_xor2_2.spice:1: cannot read '\* hadra_xor2_1 alone, without hadra_xor2_2'}

cleanupTests
