# LEF pin-grid check

source [file join [file dirname [file normalize [info script]]] rules.tcl]

namespace eval hadra::pins {
    # classes of macro that carry no signal pin
    variable bare {WELLTAP SPACER ENDCAP}
}

# Convert a LEF coordinate to integer nm
proc hadra::pins::nm {value} {
    return [expr {round($value * 1000.0)}]
}

# Read the signal pins of every macro in a LEF file
#
# Returns a dict of macro name to a dict of class and pins, where pins maps
# each pin with USE SIGNAL (the LEF default) to its li1 rectangles in nm.
# Anything that cannot be read is an error: a missing file, a RECT line
# that is not four numbers, a POLYGON on a signal pin's li1, an unclosed
# macro or pin, or a file without a macro.
proc hadra::pins::read_lef {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    if {[catch {open $path r} channel]} {
        error "$path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    set macros [dict create]
    set shapes [dict create]
    set macro ""
    set pin ""
    set layer ""
    set block ""
    set number 0
    set value {-?(?:\d+\.?\d*|\.\d+)}
    set rect_re "^RECT\\s+(?:MASK\\s+\\d+\\s+)?($value)\\s+($value)\\s+($value)\\s+($value)\\s*;\$"
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {[^\s;]+} $line]
        set word [lindex $fields 0]
        set name [lindex $fields 1]
        set here [expr {$pin ne "" && $block eq "PORT" && $layer eq "li1"}]

        # geometry
        if {$word eq "RECT"} {
            if {![regexp $rect_re [string trim $line] -> x1 y1 x2 y2]} {
                error "$path:$number: garbled RECT line '[string trim $line]'"
            }
            if {$here} {
                lassign [lmap v [list $x1 $y1 $x2 $y2] {nm $v}] x1 y1 x2 y2
                dict lappend shapes [list $macro $pin] [list [expr {min($x1, $x2)}] \
                    [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            }
            continue
        }
        if {$word eq "POLYGON" && $here} {
            error "$path:$number: pin $pin of $macro has an li1 POLYGON, which this check does not read"
        }

        # structure
        switch -- $word {
            MACRO {
                if {$macro ne ""} {
                    error "$path:$number: MACRO $name inside macro $macro"
                }
                if {[dict exists $macros $name]} {
                    error "$path:$number: macro $name is defined twice"
                }
                set macro $name
                dict set macros $macro [dict create class "" uses [dict create]]
            }
            CLASS {
                if {$macro ne "" && $pin eq "" && $block eq ""} {
                    dict set macros $macro class [lrange $fields 1 end]
                }
            }
            PIN {
                if {$macro eq ""} {
                    error "$path:$number: PIN $name outside a macro"
                }
                set pin $name
                dict set macros $macro uses $pin SIGNAL
            }
            USE {
                if {$pin ne "" && $block eq ""} {
                    dict set macros $macro uses $pin $name
                }
            }
            PORT - OBS {
                set block $word
                set layer ""
            }
            LAYER {
                set layer $name
            }
            END {
                if {$name eq ""} {
                    set block ""
                    set layer ""
                } elseif {$pin ne "" && $name eq $pin} {
                    set pin ""
                } elseif {$macro ne "" && $name eq $macro} {
                    set macro ""
                }
            }
        }
    }
    if {$pin ne ""} {
        error "$path: ends inside pin $pin of macro $macro"
    }
    if {$macro ne ""} {
        error "$path: ends inside macro $macro"
    }
    if {![dict size $macros]} {
        error "$path holds no MACRO"
    }

    # keep the signal pins
    set result [dict create]
    dict for {name info} $macros {
        set signals [dict create]
        dict for {pin use} [dict get $info uses] {
            if {$use ne "SIGNAL"} {
                continue
            }
            set rects {}
            if {[dict exists $shapes [list $name $pin]]} {
                set rects [dict get $shapes [list $name $pin]]
            }
            dict set signals $pin $rects
        }
        dict set result $name [dict create class [dict get $info class] pins $signals]
    }
    return $result
}

# Tell whether a union of rectangles covers a box exactly
#
# The box is cut at every rectangle edge inside it, so that each piece
# lies wholly inside or wholly outside any one rectangle.
proc hadra::pins::covers {rects x1 y1 x2 y2} {
    set xs [list $x1 $x2]
    set ys [list $y1 $y2]
    foreach r $rects {
        lassign $r rx1 ry1 rx2 ry2
        foreach x [list $rx1 $rx2] {
            if {$x > $x1 && $x < $x2} {
                lappend xs $x
            }
        }
        foreach y [list $ry1 $ry2] {
            if {$y > $y1 && $y < $y2} {
                lappend ys $y
            }
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]

    # look for a piece outside every rectangle
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set a [lindex $xs $i-1]
        set b [lindex $xs $i]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set c [lindex $ys $j-1]
            set d [lindex $ys $j]
            set inside 0
            foreach r $rects {
                lassign $r rx1 ry1 rx2 ry2
                if {$rx1 <= $a && $b <= $rx2 && $ry1 <= $c && $d <= $ry2} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

# Return every track crossing whose pin square the rectangles cover
#
# Crossings come back as {x y} pairs in nm, lowest y first.
proc hadra::pins::crossings {rects} {
    if {![llength $rects]} {
        return {}
    }
    set x0 [nm $::hadra::rules::track_x0]
    set px [nm $::hadra::rules::track_x_pitch]
    set y0 [nm $::hadra::rules::track_y0]
    set py [nm $::hadra::rules::track_y_pitch]
    set square [nm $::hadra::rules::track_square]
    if {$square % 2} {
        error "the pin square of $square nm has no centre on the 1 nm grid"
    }
    set half [expr {$square / 2}]

    # bounding box of the pin
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach r $rects {
        lassign $r rx1 ry1 rx2 ry2
        set bx1 [expr {min($bx1, $rx1)}]
        set by1 [expr {min($by1, $ry1)}]
        set bx2 [expr {max($bx2, $rx2)}]
        set by2 [expr {max($by2, $ry2)}]
    }

    # try each crossing inside it
    set found {}
    set ky [expr {int(ceil(double($by1 + $half - $y0) / $py))}]
    for {set y [expr {$y0 + $ky * $py}]} {$y + $half <= $by2} {incr y $py} {
        set kx [expr {int(ceil(double($bx1 + $half - $x0) / $px))}]
        for {set x [expr {$x0 + $kx * $px}]} {$x + $half <= $bx2} {incr x $px} {
            if {[covers $rects [expr {$x - $half}] [expr {$y - $half}] \
                    [expr {$x + $half}] [expr {$y + $half}]]} {
                lappend found [list $x $y]
            }
        }
    }
    return $found
}

# Check every macro of a LEF file
#
# Returns a list of the report lines and a flag that is 1 when every
# signal pin holds a square on a crossing.
proc hadra::pins::check {path} {
    variable bare
    set macros [read_lef $path]
    set lines {}
    set ok 1
    dict for {macro info} $macros {
        set pins [dict get $info pins]
        set class [dict get $info class]
        if {![dict size $pins]} {
            set exempt 0
            foreach word $class {
                if {$word in $bare} {
                    set exempt 1
                }
            }
            if {$exempt} {
                lappend lines "pins: $macro has no signal pin (CLASS $class)"
            } else {
                lappend lines "pins: $macro FAIL has no signal pin (CLASS $class)"
                set ok 0
            }
            continue
        }
        foreach pin [lsort [dict keys $pins]] {
            set rects [dict get $pins $pin]
            if {![llength $rects]} {
                lappend lines "pins: $macro $pin FAIL has no li1 RECT"
                set ok 0
                continue
            }
            set found [crossings $rects]
            if {![llength $found]} {
                lappend lines "pins: $macro $pin FAIL covers no track crossing"
                set ok 0
                continue
            }
            set places [lmap point $found {
                lassign $point x y
                format "(%.3f, %.3f)" [expr {$x / 1000.0}] [expr {$y / 1000.0}]
            }]
            lappend lines "pins: $macro $pin on [join $places {, }]"
        }
    }
    return [list $lines $ok]
}

# Check the LEF files named on the command line
proc hadra::pins::main {paths} {
    if {![llength $paths]} {
        puts stderr "usage: tclsh layout/pins.tcl LEF..."
        return 1
    }
    set failed 0
    foreach path $paths {
        if {[catch {check $path} result]} {
            puts "pins: $path FAIL $result"
            incr failed
            continue
        }
        lassign $result lines ok
        foreach line $lines {
            puts $line
        }
        if {!$ok} {
            incr failed
        }
    }
    puts "pins: [llength $paths] files, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [hadra::pins::main $argv]
}
