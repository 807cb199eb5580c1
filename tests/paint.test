# Cell painter refusal tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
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

cleanupTests
