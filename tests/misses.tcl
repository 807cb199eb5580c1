# Known-miss reader

# Add one block of misses.txt to the misses
proc add_miss {path misses block} {
    set name [dict get $block name]
    set line [dict get $block line]
    foreach {key words} {match "no pattern (match:)" reason "no reason (reason:)"} {
        if {![dict exists $block $key] || [dict get $block $key] eq ""} {
            error "$path:$line: $name gives $words"
        }
    }
    if {[dict exists $misses $name]} {
        error "$path:$line: $name is listed twice"
    }
    return [dict set misses $name [dict remove $block name]]
}

# Read the known misses
#
# Each miss is a block of lines test: NAME, then match: PATTERN and
# reason: TEXT in either order. Returns a dict of test name to a dict of
# match, reason and line. A line that is none of these, a key given twice,
# a miss without a pattern or a reason, and a name listed twice are
# refused with the file and line.
proc read_misses {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set misses [dict create]
    set block {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(test|match|reason):\s*(.*)$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }

        # start a block at each test
        if {$key eq "test"} {
            if {[llength $block]} {
                set misses [add_miss $path $misses $block]
            }
            if {![regexp {^\S+$} $value]} {
                error "$path:$number: '$line' does not name one test"
            }
            set block [dict create name $value line $number]
            continue
        }

        # add a pattern or a reason to the open block
        if {![llength $block]} {
            error "$path:$number: '$line' comes before any test:"
        }
        if {[dict exists $block $key]} {
            error "$path:$number: [dict get $block name] gives $key: twice"
        }
        dict set block $key $value
    }
    if {[llength $block]} {
        set misses [add_miss $path $misses $block]
    }
    return $misses
}
