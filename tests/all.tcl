# hadra test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the known misses
#
# Returns a dict of test name to reason. A line without a reason is
# refused, so that every miss says why it is allowed to fail.
proc read_misses {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path:$number: '$line' gives no reason"
        }
        if {[dict exists $misses $name]} {
            error "$path:$number: $name is listed twice"
        }
        dict set misses $name $reason
    }
    return $misses
}

# Record one test result
proc record {name status} {
    global misses counts seen
    dict set seen $name $status
    set listed [dict exists $misses $name]
    switch -- $status {
        pass {
            dict incr counts passed
            if {$listed} {
                puts "  miss now passes: $name"
            } else {
                puts "  pass $name"
            }
        }
        skip {
            dict incr counts skipped
            puts "  skip $name"
        }
        fail {
            if {$listed} {
                dict incr counts missed
                puts "  miss: $name ([dict get $misses $name])"
            } else {
                dict incr counts failed
                puts "  FAIL $name"
            }
        }
    }
}

# Set up a child for one test file
#
# Each file runs in its own interpreter, so that no file sees another's
# procs or variables. The test command is wrapped to report every result
# to the runner as it comes.
proc child_for {} {
    set child [interp create]
    $child alias ::hadra_record record
    $child eval {
        package require tcltest
        tcltest::configure -verbose {body error}
        set ::tcltest::testSingleFile false
        rename ::tcltest::test ::tcltest::RunOne
        proc ::tcltest::test {name args} {
            variable numTests
            set before [array get numTests]
            uplevel 1 [list ::tcltest::RunOne $name {*}$args]
            array set was $before
            foreach {key status} {Failed fail Skipped skip Passed pass} {
                if {$numTests($key) > $was($key)} {
                    ::hadra_record $name $status
                    return
                }
            }
        }
    }
    return $child
}

# read misses
if {[catch {read_misses [file join $root tests misses.txt]} misses]} {
    puts "misses: $misses"
    exit 1
}

# run test files
set counts [dict create passed 0 failed 0 skipped 0 missed 0]
set seen [dict create]
set broken 0
set files [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
if {![llength $files]} {
    puts "no test files in tests/"
    exit 1
}
foreach path $files {
    set name [file join tests [file tail $path]]
    puts $name
    set before [dict size $seen]
    set child [child_for]
    if {[catch {$child eval [list source $path]} message]} {
        incr broken
        puts "  ERROR $name did not load: $message"
    } elseif {[dict size $seen] == $before} {
        incr broken
        puts "  ERROR $name ran no tests"
    }
    interp delete $child
    cd $root
}

# report misses that did not run
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        puts "miss not run: $name"
    }
}
if {[dict get $counts missed]} {
    puts "[dict get $counts missed] known misses, listed in tests/misses.txt"
}
if {$broken} {
    puts "$broken test files did not run through"
}

# summary
set summary "[dict get $counts passed] passed, [dict get $counts failed] failed"
if {[dict get $counts skipped]} {
    append summary ", [dict get $counts skipped] skipped"
}
puts $summary
exit [expr {[dict get $counts failed] > 0 || $broken > 0}]
