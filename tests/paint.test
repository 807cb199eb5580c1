# Cell painter refusal tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root layout painter.tcl]
cd $root

test paint-1.1 {a cell without a generator is refused} -setup {
    set out [scratch none]
} -body {
    set result [run layout/paint.sh hadra_none_1 $out]
    list [dict get $result code] [string trim [dict get $result stderr]]
} -cleanup {
    file delete -force $out
} -result {1 {paint: layout generator cells/hadra_none_1/hadra_none_1.tcl not found}}

test paint-1.2 {a kit without a technology file is refused} -setup {
    set out [scratch nokit]
} -body {
    set result [run env PDK=nokit layout/paint.sh hadra_xor2_1 $out]
    list [dict get $result code] [string trim [dict get $result stderr]]
} -cleanup {
    file delete -force $out
} -match glob -result {1 {paint: technology file */nokit/libs.tech/magic/nokit.magicrc not found (PDK=nokit)}}

test paint-1.3 {a 0.41 um finger is refused and writes no GDS} -setup {
    set out [scratch narrow]
} -body {
    set result [run layout/paint.sh hadra_xor2_1 $out tests/cases/xor2_1_narrow_sizes.tcl]
    list [dict get $result code] \
        [string match {build: *finger 0.41 um*} [dict get $result stdout]] \
        [string match {paint: hadra_xor2_1 failed*} [dict get $result stderr]] \
        [glob -nocomplain -directory [file join $out gds] *]
} -cleanup {
    file delete -force $out
} -result {1 1 1 {}}

test paint-1.4 {a sizes file without the sizes variable is refused} -setup {
    set out [scratch novar]
} -body {
    set result [run layout/paint.sh hadra_xor2_1 $out tests/cases/novar_sizes.tcl]
    list [dict get $result code] \
        [string match {build: *novar_sizes.tcl sets no width vector*} [dict get $result stdout]] \
        [glob -nocomplain -directory [file join $out gds] *]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

# lvtn round an lvt gate, in a 2.30 um wide cell
proc lvtn {x1 y1 x2 y2} {
    hadra::lvtn_clear nfetlvt $x1 $y1 $x2 $y2 2.30
}

test paint-2.1 {a gate 0.52 um from the left edge keeps its lvtn clear} -body {
    lvtn 0.52 1.00 0.67 1.42
} -result {}

test paint-2.2 {a gate 0.515 um from the left edge is refused} -body {
    lvtn 0.515 1.00 0.665 1.42
} -returnCodes error -match glob -result {*comes 0.005 um too near the left edge}

test paint-2.3 {a gate 0.52 um from the right edge keeps its lvtn clear} -body {
    lvtn 1.63 1.00 1.78 1.42
} -result {}

test paint-2.4 {a gate 0.515 um from the right edge is refused} -body {
    lvtn 1.635 1.00 1.785 1.42
} -returnCodes error -match glob -result {*comes 0.005 um too near the right edge}

test paint-2.5 {a gate 0.37 um above the bottom edge keeps its lvtn clear} -body {
    lvtn 1.00 0.37 1.15 0.79
} -result {}

test paint-2.6 {a gate 0.365 um above the bottom edge is refused} -body {
    lvtn 1.00 0.365 1.15 0.785
} -returnCodes error -match glob -result {*comes 0.005 um too near the bottom edge}

test paint-2.7 {a gate 0.37 um below the top edge keeps its lvtn clear} -body {
    lvtn 1.00 4.65 1.15 5.07
} -result {}

test paint-2.8 {a gate 0.365 um below the top edge is refused} -body {
    lvtn 1.00 4.655 1.15 5.075
} -returnCodes error -match glob -result {*comes 0.005 um too near the top edge}

# cuts in a slot; a slot holds one cut from 0.29 um (nfet) and 0.33 um (pfet)
foreach {half row least} {0 n 0.29 1 n 0.29 0 p 0.33 1 p 0.33} {
    test paint-3.$half$row.1 "a $least um slot in row $half$row holds one cut" -body {
        lindex [hadra::cuts $half $row 1.00 $least] 0
    } -result 1

    test paint-3.$half$row.2 "a [expr {$least - 0.005}] um slot in row $half$row is refused" -body {
        hadra::cuts $half $row 1.00 [expr {$least - 0.005}]
    } -returnCodes error -result "hadra: slot at 1.00 in row $half$row is too narrow for a contact"
}

test paint-3.3 {a 0.67 um pfet slot holds two cuts and a 0.665 um one holds one} -body {
    list [lindex [hadra::cuts 0 p 1.00 0.67] 0] [lindex [hadra::cuts 0 p 1.00 0.665] 0]
} -result {2 1}

# pin labels on li1 track crossings
test paint-4.1 {a label on a crossing is taken} -body {
    list [hadra::crossing 0.23 1.19] [hadra::crossing 2.53 4.25]
} -result {{} {}}

test paint-4.2 {a label 0.005 um off a track in x is refused} -body {
    hadra::crossing 0.235 1.19
} -returnCodes error -match glob -result {*x = 0.235 um is off the li1 tracks*}

test paint-4.3 {a label 0.005 um off a track in y is refused} -body {
    hadra::crossing 0.23 1.185
} -returnCodes error -match glob -result {*y = 1.185 um is off the li1 tracks*}

test paint-4.4 {the old B labels of both cells are refused} -body {
    list [catch {hadra::crossing 1.15 4.40}] [catch {hadra::crossing 1.07 1.30}]
} -result {1 1}

# li1 track through each channel
test paint-5.1 {the channel li runs on the tracks at 1.19 um and 4.25 um} -body {
    list [hadra::lane 0] [hadra::lane 1]
} -result {1.19 4.25}

test paint-5.2 {a track 0.08 um from the poly contacts is taken} -setup {
    set saved $::hadra::rules::track_y0
    set ::hadra::rules::track_y0 0.22
} -body {
    list [hadra::channel 0] [hadra::lane 0]
} -cleanup {
    set ::hadra::rules::track_y0 $saved
} -result {1.16 1.24}

test paint-5.3 {a track 0.085 um from the poly contacts is refused} -setup {
    set saved $::hadra::rules::track_y0
    set ::hadra::rules::track_y0 0.225
} -body {
    hadra::lane 0
} -cleanup {
    set ::hadra::rules::track_y0 $saved
} -returnCodes error -result {hadra: the li1 track at 1.245 um is too far from the channel at 1.16 um}

# Part of a generator drawn at an offset
#
# The part is drawn in an interpreter of its own, where box and paint
# record each rectangle in place of Magic.
proc part_drawing {cell part x0 {drop ""}} {
    global root
    set reader [interp create]
    try {
        $reader eval {
            set painted {}
            proc box {args} {set ::here [lrange $args 1 end]}
            proc paint {type} {lappend ::painted [list $type {*}$::here]}
        }
        $reader eval [list source [file join $root layout painter.tcl]]
        $reader eval [list source [file join $root cells $cell $cell.tcl]]
        set w [dict create]
        set kind [dict create]
        foreach group [dict keys [$reader eval cell_groups]] {
            dict set w $group [expr {[string match *_n $group] ? 0.46 : 0.70}]
            dict set kind $group [expr {[string match *_n $group] ? "nfetlvt" : "scpfet"}]
        }
        if {$drop ne ""} {
            dict unset w $drop
        }
        set pins [$reader eval [list $part $w $kind $x0]]
        set rects [$reader eval {set painted}]
        set gates [$reader eval {set ::hadra::gates}]
    } finally {
        interp delete $reader
    }
    return [list $rects $gates $pins]
}

# R part of hadra_r3_1 drawn at an offset
proc r3_drawing {x0 {drop ""}} {
    return [part_drawing hadra_r3_1 r3_part $x0 $drop]
}

# Move each x of a drawing, with its unit, left by dx
proc r3_moved {drawing dx} {
    lassign $drawing rects gates pins
    set rects [lmap r $rects {
        lassign $r type x1 y1 x2 y2
        list $type [format %.3fum [expr {[string trimright $x1 um] - $dx}]] $y1 \
            [format %.3fum [expr {[string trimright $x2 um] - $dx}]] $y2
    }]
    set gates [lmap g $gates {
        lassign $g type x1 y1 x2 y2
        list $type [format %.3f [expr {$x1 - $dx}]] $y1 [format %.3f [expr {$x2 - $dx}]] $y2
    }]
    set pins [lmap p $pins {
        lassign $p name x y class
        list $name [format %.3f [expr {$x - $dx}]] $y $class
    }]
    return [list $rects $gates $pins]
}

test paint-6.1 {the R part drawn 0.46 um right is its drawing at 0 moved 0.46 um} -body {
    set here [r3_drawing 0.0]
    set moved [r3_moved [r3_drawing 0.46] 0.46]
    list [llength [lindex $here 0]] [expr {[r3_moved $here 0.0] eq $moved}]
} -match glob -result {[1-9]* 1}

test paint-6.2 {the R part returns its five pins on crossings, moved with it} -body {
    lmap pin [lindex [r3_drawing 0.46] 2] {
        lassign $pin name x y class
        format "%s %.3f %.3f %s" $name $x $y $class
    }
} -result {{QFLEX 1.610 4.250 input} {R 0.690 1.870 output} {RBOT 2.070 4.250 input}\
    {RMID 2.070 1.190 input} {RTOP 1.610 1.190 input}}

test paint-6.3 {the R part refuses a width map without inv_p} -body {
    r3_drawing 0.0 inv_p
} -returnCodes error -result {key "inv_p" not known in dictionary}

# Q part of hadra_rq3_1 drawn at an offset
proc q_drawing {x0 {drop ""}} {
    return [part_drawing hadra_rq3_1 q_part $x0 $drop]
}

test paint-7.1 {the Q part drawn 2.30 um right is its drawing at 0 moved 2.30 um} -body {
    set here [q_drawing 0.0]
    set moved [r3_moved [q_drawing 2.30] 2.30]
    list [llength [lindex $here 0]] [expr {[r3_moved $here 0.0] eq $moved}]
} -match glob -result {[1-9]* 1}

test paint-7.2 {the Q part returns its five pins on crossings, moved with it} -body {
    lmap pin [lindex [q_drawing 2.30] 2] {
        lassign $pin name x y class
        hadra::crossing $x $y
        format "%s %.3f %.3f %s" $name $x $y $class
    }
} -result {{Q 2.530 0.510 output} {QBOT 3.910 1.190 input} {QMID 3.910 4.250 input}\
    {QTOP 2.990 4.250 input} {RFLEX 3.450 1.190 input}}

test paint-7.3 {the Q part refuses a width map without inv_q_p} -body {
    q_drawing 0.0 inv_q_p
} -returnCodes error -result {key "inv_q_p" not known in dictionary}

test paint-7.4 {hadra_rq3_1 draws the ten groups of hadra_r3_1 and ten of its Q part} -setup {
    set reader [interp create]
} -body {
    $reader eval [list source [file join $root cells hadra_rq3_1 hadra_rq3_1.tcl]]
    set groups [$reader eval cell_groups]
    set r3 [$reader eval r3_groups]
    set q [$reader eval q_groups]
    list [dict size $groups] [dict size $r3] [dict size $q] \
        [expr {[lsort [dict keys $groups]] eq [lsort [concat [dict keys $r3] [dict keys $q]]]}]
} -cleanup {
    interp delete $reader
} -result {20 10 10 1}

cleanupTests
