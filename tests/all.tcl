# hadra test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# take the test folder and any files from the command line
set usage "usage: tclsh tests/all.tcl ?FOLDER? ?FILE ...?"
set folder [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root tests]}]]
set chosen [lrange $argv 1 end]
if {[llength $argv] && ![file isdirectory $folder]} {
    puts "$folder is not a folder"
    puts $usage
    exit 1
}

# load the misses reader
source [file join $root tests misses.tcl]

# Read how a test failed from its tcltest report
#
# Returns a dict of kind and either result (kind result, the text that
# tcltest prints under "---- Result was:") or why (any other kind). Only a
# report whose sole sections are the result and the expected result is a
# wrong result. Every other section, such as an error, a setup or cleanup
# failure or an unexpected return code, makes it another kind of failure.
# A body or a result that holds a line beginning with "---- " can
# therefore never be read as a wrong result, which errs on the side of a
# failure.
proc read_failure {report} {
    set lines [split $report \n]
    set sections [lsearch -all -regexp $lines {^---- }]
    set headings [lmap index $sections {lindex $lines $index}]
    if {[llength $sections] == 2 && [lindex $headings 0] eq "---- Result was:"
            && [regexp {^---- Result should have been \(\w+ matching\):$} [lindex $headings 1]]} {
        set result [join [lrange $lines [lindex $sections 0]+1 [lindex $sections 1]-1] \n]
        return [dict create kind result result $result]
    }
    foreach {pattern why} {
        "---- Test setup failed:*" "its setup failed"
        "---- Test generated error;*" "raised an error"
        "---- Test * Return code was:*" "returned an unexpected code"
        "---- Error code was:*" "raised an error with another error code"
        "---- Output was:*" "printed other output"
        "---- Error output was:*" "printed other error output"
        "---- Test cleanup failed:*" "its cleanup failed"
        "---- Core file produced*" "left a core file"
        "---- Error testing *" "could not be compared"
    } {
        if {[lsearch -glob $headings $pattern] >= 0} {
            return [dict create kind other why $why]
        }
    }
    return [dict create kind other why "failed in a way that the runner cannot read"]
}

# Record one test result
#
# A failure counts as the test's listed miss only when the test failed by
# a wrong result and that result matches the pattern in misses.txt.
proc record {name status report} {
    global misses counts seen
    dict set seen $name $status
    set listed [dict exists $misses $name]
    puts -nonewline $report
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
            puts "  SKIP $name: nothing may be skipped"
        }
        fail {
            set failure [read_failure $report]
            set kind [dict get $failure kind]
            if {$listed && $kind eq "result"
                    && [string match [dict get $misses $name match] [dict get $failure result]]} {
                dict incr counts missed
                puts "  miss: $name ([dict get $misses $name reason])"
                return
            }
            dict incr counts failed
            if {$listed && $kind eq "result"} {
                puts "  FAIL $name: listed as a miss, but failed with another result"
            } elseif {$listed} {
                puts "  FAIL $name: listed as a miss, but [dict get $failure why]"
            } elseif {$kind eq "result"} {
                puts "  FAIL $name"
            } else {
                puts "  FAIL $name: [dict get $failure why]"
            }
        }
        default {
            dict incr counts failed
            puts "  FAIL $name: the runner saw no result"
        }
    }
}

# Set up a child for one test file
#
# Each file runs in its own interpreter, so that no file sees another's
# procs or variables. The test command is wrapped to point tcltest's
# output at a file of its own for each test, and to hand the result and
# the report that tcltest wrote to the runner as each test ends.
proc child_for {report} {
    set child [interp create]
    $child alias ::hadra_record record
    $child eval [list set ::hadra_report $report]
    $child eval {
        package require tcltest
        tcltest::configure -verbose {body error}
        set ::tcltest::testSingleFile false
        rename ::tcltest::test ::tcltest::RunOne
        proc ::tcltest::test {name args} {
            variable numTests
            set before [array get numTests]

            # run the test with its report going to a fresh file
            close [open $::hadra_report w]
            outputChannel $::hadra_report
            try {
                uplevel 1 [list ::tcltest::RunOne $name {*}$args]
            } finally {
                outputChannel stdout
            }
            set channel [open $::hadra_report r]
            set report [read $channel]
            close $channel

            array set was $before
            foreach {key status} {Failed fail Skipped skip Passed pass} {
                if {$numTests($key) > $was($key)} {
                    ::hadra_record $name $status $report
                    return
                }
            }
            ::hadra_record $name none $report
        }
    }
    return $child
}

# read misses
if {[catch {read_misses [file join $folder misses.txt]} misses]} {
    puts "misses: $misses"
    exit 1
}

# pick the test files
if {[llength $chosen]} {
    set files {}
    foreach file [lsort -unique $chosen] {
        set path [file join $folder $file]
        if {[file tail $file] ne $file || ![string match *.test $file] || ![file isfile $path]} {
            puts "no test file $file in $folder"
            puts $usage
            exit 1
        }
        lappend files $path
    }
} else {
    set files [lsort [glob -nocomplain -directory $folder *.test]]
}
if {![llength $files]} {
    puts "no test files in $folder"
    exit 1
}

# run test files
set counts [dict create passed 0 failed 0 skipped 0 missed 0 fixed 0]
set seen [dict create]
set broken 0
foreach path $files {
    set name [file join [file tail $folder] [file tail $path]]
    puts $name
    set before [dict size $seen]
    close [file tempfile report hadra-report]
    set child [child_for $report]
    if {[catch {$child eval [list source $path]} message]} {
        incr broken
        puts "  ERROR $name did not load: $message"
    } elseif {[dict size $seen] == $before} {
        incr broken
        puts "  ERROR $name ran no tests"
    }
    interp delete $child
    file delete $report
    cd $root
}

# report misses that did not run
#
# A listed miss must still run and still fail, so that misses.txt stays
# true; a renamed, deleted or mended case fails the suite until the list
# is brought up to date. When only some files of the folder run, a miss
# that did not run may belong to another file, so it is named and left to
# the run of the whole folder.
set stale 0
dict for {name miss} $misses {
    if {[dict exists $seen $name]} {
        continue
    }
    if {[llength $chosen]} {
        puts "listed miss $name not run: it is in none of the files given"
    } else {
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
if {[dict get $counts skipped]} {
    puts "[dict get $counts skipped] tests skipped"
}
if {$stale} {
    puts "$stale listed misses did not run"
}
if {$broken} {
    puts "$broken test files did not run through"
}

# summary, with skipped tests and stale and mended misses counted as failures
set failures [expr {[dict get $counts failed] + [dict get $counts skipped]
    + [dict get $counts fixed] + $stale}]
puts "[dict get $counts passed] passed, $failures failed"
exit [expr {$failures > 0 || $broken > 0}]
