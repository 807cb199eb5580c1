# hadra test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# take the test folder from the command line
if {[llength $argv] > 1} {
    puts "usage: tclsh tests/all.tcl ?FOLDER?"
    exit 1
}
set folder [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root tests]}]]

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
            if {$listed} {
                dict incr counts fixed
                puts "  MISS NOW PASSES $name: take it out of misses.txt"
            } else {
                dict incr counts passed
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
if {[catch {read_misses [file join $folder misses.txt]} misses]} {
    puts "misses: $misses"
    exit 1
}

# run test files
set counts [dict create passed 0 failed 0 skipped 0 missed 0 fixed 0]
set seen [dict create]
set broken 0
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts "no test files in $folder"
    exit 1
}
foreach path $files {
    set name [file join [file tail $folder] [file tail $path]]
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
#
# A listed miss must still run and still fail, so that misses.txt stays
# true; a renamed, deleted or mended case fails the suite until the list
# is brought up to date.
set stale 0
dict for {name reason} $misses {
    if {![dict exists $seen $name]} {
        incr stale
        puts "MISS NOT RUN $name: take it out of misses.txt or restore the test"
    }
}
if {[dict get $counts missed]} {
    puts "[dict get $counts missed] known misses, listed in misses.txt"
}
if {[dict get $counts fixed]} {
    puts "[dict get $counts fixed] listed misses now pass"
}
if {$stale} {
    puts "$stale listed misses did not run"
}
if {$broken} {
    puts "$broken test files did not run through"
}

# summary, with stale and mended misses counted as failures
set failures [expr {[dict get $counts failed] + [dict get $counts fixed] + $stale}]
set summary "[dict get $counts passed] passed, $failures failed"
if {[dict get $counts skipped]} {
    append summary ", [dict get $counts skipped] skipped"
}
puts $summary
exit [expr {$failures > 0 || $broken > 0}]
