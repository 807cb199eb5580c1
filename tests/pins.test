# LEF pin-grid check tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root layout pins.tcl]
set cases [file join $root tests cases]
cd $root

# Run the check on some LEF files and return its exit code and output lines
proc pins {args} {
    set result [run [info nameofexecutable] layout/pins.tcl {*}$args]
    list [dict get $result code] [split [string trim [dict get $result stdout]] \n]
}

# committed cells
set cells [cell_names $root]

test pins-cell-0 {the cells folder holds cells} -body {
    expr {[llength $cells] > 0}
} -result 1

foreach cell $cells {
    test pins-cell-$cell "every signal pin of lef/$cell.lef holds a square on a crossing" -body {
        pins lef/$cell.lef
    } -match glob -result [list 0 [list {*} "pins: 1 files, 0 failed"]]
}

# pins off and on the crossings
test pins-case-1 {li centred 0.03 um off a track and the old B rect both fail} -body {
    pins tests/cases/pins_off_track.lef
} -result {1 {{pins: hadra_old_1 A FAIL covers no track crossing}\
    {pins: hadra_old_1 B FAIL covers no track crossing} {pins: 1 files, 1 failed}}}

test pins-case-2 {squares covered only by unions of two and three rects pass} -body {
    pins tests/cases/pins_union.lef
} -result {0 {{pins: hadra_union_1 A on (0.230, 1.190)} {pins: hadra_union_1 B on (0.230, 4.250)}\
    {pins: hadra_union_1 X on (1.610, 4.250)} {pins: 1 files, 0 failed}}}

test pins-case-3 {two rects with a 0.005 um slit between them fail} -body {
    pins tests/cases/pins_gap.lef
} -result {1 {{pins: hadra_gap_1 A FAIL covers no track crossing}\
    {pins: hadra_gap_1 B FAIL covers no track crossing} {pins: 1 files, 1 failed}}}

test pins-case-4 {a square exactly covered passes and one 0.005 um short on any side fails} -body {
    pins tests/cases/pins_short.lef
} -result {1 {{pins: hadra_short_1 BOTTOM FAIL covers no track crossing}\
    {pins: hadra_short_1 EXACT on (0.230, 1.190)}\
    {pins: hadra_short_1 LEFT FAIL covers no track crossing}\
    {pins: hadra_short_1 RIGHT FAIL covers no track crossing}\
    {pins: hadra_short_1 TOP FAIL covers no track crossing} {pins: 1 files, 1 failed}}}

test pins-case-5 {a pin without a USE statement is checked as a signal pin} -body {
    pins tests/cases/pins_no_use.lef
} -result {1 {{pins: hadra_nouse_1 A FAIL covers no track crossing} {pins: 1 files, 1 failed}}}

test pins-case-6 {a signal pin with met1 and no li1 fails} -body {
    pins tests/cases/pins_no_li.lef
} -result {1 {{pins: hadra_met1_1 A FAIL has no li1 RECT} {pins: 1 files, 1 failed}}}

# macros without signal pins
test pins-case-7 {a core macro without a signal pin fails} -body {
    pins tests/cases/pins_no_signal.lef
} -result {1 {{pins: hadra_unused_1 FAIL has no signal pin (CLASS CORE)} {pins: 1 files, 1 failed}}}

test pins-case-8 {a well tap without a signal pin passes} -body {
    lindex [hadra::pins::check lef/hadra_tap_1.lef] 1
} -result 1

# unreadable input
test pins-case-9 {a missing file fails} -body {
    pins tests/cases/pins_missing.lef
} -result {1 {{pins: tests/cases/pins_missing.lef FAIL tests/cases/pins_missing.lef not found}\
    {pins: 1 files, 1 failed}}}

test pins-case-10 {a garbled RECT line fails} -body {
    pins tests/cases/pins_garbled.lef
} -result {1 {{pins: tests/cases/pins_garbled.lef FAIL tests/cases/pins_garbled.lef:17: garbled RECT line 'RECT 0.145 1.105 0.315 ;'}\
    {pins: 1 files, 1 failed}}}

test pins-case-11 {a file that ends inside a pin fails} -body {
    pins tests/cases/pins_truncated.lef
} -match glob -result {1 {{*FAIL *ends inside pin B of macro hadra_truncated_1} {pins: 1 files, 1 failed}}}

test pins-case-12 {an li1 POLYGON on a signal pin fails} -body {
    pins tests/cases/pins_polygon.lef
} -match glob -result {1 {{*FAIL *pin A of hadra_polygon_1 has an li1 POLYGON*} {pins: 1 files, 1 failed}}}

test pins-case-13 {a LEF without a macro fails} -body {
    pins lef/hadra_site.lef
} -result {1 {{pins: lef/hadra_site.lef FAIL lef/hadra_site.lef holds no MACRO} {pins: 1 files, 1 failed}}}

test pins-case-14 {no file named fails} -body {
    pins
} -result {1 {}}

# several files
test pins-case-15 {a failing file fails the run when it comes last} -body {
    lassign [pins tests/cases/pins_union.lef tests/cases/pins_gap.lef] code lines
    list $code [lindex $lines end]
} -result {1 {pins: 2 files, 1 failed}}

test pins-case-16 {a failing file fails the run when it comes first} -body {
    lassign [pins tests/cases/pins_gap.lef tests/cases/pins_union.lef] code lines
    list $code [lindex $lines end]
} -result {1 {pins: 2 files, 1 failed}}

# coverage
test pins-cover-1 {two rects that meet at the crossing cover its square} -body {
    hadra::pins::covers {{145 1105 230 1275} {230 1105 400 1275}} 145 1105 315 1275
} -result 1

test pins-cover-2 {two rects that leave a 5 nm slit do not} -body {
    hadra::pins::covers {{145 1105 225 1275} {230 1105 400 1275}} 145 1105 315 1275
} -result 0

test pins-cover-3 {every crossing along a channel strip is found, lowest x first} -body {
    hadra::pins::crossings {{1000 4335 1170 4445} {145 4165 1170 4335} {1000 4115 1170 4165}}
} -result {{230 4250} {690 4250}}

cleanupTests
