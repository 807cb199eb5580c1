# Magic batch build of one cell

proc build_fail {message} {
    puts stderr "build: $message"
    exit 1
}

foreach var {HADRA_CELL HADRA_SIZES HADRA_OUT HADRA_TECH} {
    if {![info exists ::env($var)]} {
        build_fail "$var is not set"
    }
}
set cell $::env(HADRA_CELL)
set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root cells $cell $cell.tcl]
foreach path [list $generator $::env(HADRA_SIZES)] {
    if {![file readable $path]} {
        build_fail "cannot read $path"
    }
}

# refuse any technology but the kit's
if {[tech name] ne $::env(HADRA_TECH)} {
    build_fail "Magic loaded technology '[tech name]', not $::env(HADRA_TECH)"
}

# paint
if {[catch {
    source [file join $root layout painter.tcl]
    source $::env(HADRA_SIZES)
    if {![info exists sizes]} {
        error "$::env(HADRA_SIZES) sets no width vector"
    }
    source $generator
    draw_cell $sizes
} message]} {
    build_fail $message
}

# check in Magic's full rules
#
# A lone cell has no taps, so the well-tap and latch-up rules are left to
# sign-off, which places each row cell between the kit's taps.
drc style drc(full)
drc euclidean on
select top cell
drc check
drc catchup
set errors 0
foreach {why boxes} [drc listall why] {
    if {[regexp {\((nwell\.4|LU\.2|LU\.3)\)} $why]} {
        puts "build:   tap rule left to sign-off: $why"
        continue
    }
    incr errors [llength $boxes]
    puts "build:   $why ([llength $boxes])"
    foreach b [lrange $boxes 0 2] {
        puts "build:     [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
    }
}
puts "build: $cell drc errors $errors"
if {$errors > 0} {
    build_fail "$cell has $errors errors in Magic's full rules"
}

# write views
set out $::env(HADRA_OUT)
if {[catch {hadra::write [file join $out gds] [file join $out mag] [file join $out lef]} message]} {
    build_fail $message
}
puts "build: $cell written to $out"
quit -noprompt
