# gmin agreement tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root char gmin.tcl]
set cases [file join $root tests cases]
cd $root

# committed pair
test gmin-1.1 {the committed configuration and options agree} -body {
    set result [run [info nameofexecutable] char/gmin.tcl]
    list [dict get $result code] [string trim [dict get $result stdout]]
} -result {0 {gmin: 1e-18 in both}}

# disagreeing pairs
test gmin-2.1 {a smaller gmin in the configuration fails} -body {
    hadra::gmin::check [file join $cases gmin_1e-18.toml] [file join $cases gmin_1e-15.spice]
} -returnCodes error -match glob -result {1e-18 in *gmin_1e-18.toml but 1e-15 in *gmin_1e-15.spice}

test gmin-2.2 {a smaller gmin in the options fails} -body {
    hadra::gmin::check [file join $cases gmin_1e-15.toml] [file join $cases gmin_1e-18.spice]
} -returnCodes error -match glob -result {1e-15 in *gmin_1e-15.toml but 1e-18 in *gmin_1e-18.spice}

test gmin-2.3 {the script exits 1 on a disagreeing pair} -body {
    set result [run [info nameofexecutable] char/gmin.tcl \
        tests/cases/gmin_1e-18.toml tests/cases/gmin_1e-15.spice]
    list [dict get $result code] [string trim [dict get $result stdout]]
} -result {1 {gmin: 1e-18 in tests/cases/gmin_1e-18.toml but 1e-15 in tests/cases/gmin_1e-15.spice}}

# unreadable values
test gmin-3.1 {a configuration without gmin fails} -body {
    hadra::gmin::from_toml [file join $cases gmin_none.toml]
} -returnCodes error -match glob -result {*gmin_none.toml sets no gmin}

test gmin-3.2 {a garbled gmin value fails} -body {
    hadra::gmin::from_spice [file join $cases gmin_garbled.spice]
} -returnCodes error -match glob -result {*gmin_garbled.spice:2: gmin value '1e-1x8' is garbled}

test gmin-3.3 {a missing options file fails} -body {
    hadra::gmin::check [file join $cases gmin_1e-18.toml] [file join $cases missing.spice]
} -returnCodes error -match glob -result {*missing.spice not found}

cleanupTests
