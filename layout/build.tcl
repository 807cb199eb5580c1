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

# write views
set out $::env(HADRA_OUT)
if {[catch {hadra::write [file join $out gds] [file join $out mag] [file join $out lef]} message]} {
    build_fail $message
}
puts "build: $cell written to $out"
quit -noprompt
