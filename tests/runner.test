# Test runner tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
cd $root

# Run the runner on one case folder and keep its exit code and key lines
proc run_folder {name} {
    set result [run [info nameofexecutable] tests/all.tcl [file join tests cases $name]]
    set lines {}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(MISS|misses:|\d+ passed|  MISS|  FAIL|  miss:)} $line]} {
            lappend lines [string trim $line]
        }
    }
    puts "  runner on $name: exit [dict get $result code], [lindex $lines end]"
    return [list [dict get $result code] $lines]
}

test runner-listed {a listed miss that still fails passes the suite} -body {
    run_folder runner_listed
} -result {0 {{miss: runner-1.2 (it expects 1 + 1 to be 3)} {1 passed, 0 failed}}}

test runner-stale {a listed miss that no longer runs fails the suite} -body {
    run_folder runner_stale
} -result {1 {{miss: runner-1.2 (it expects 1 + 1 to be 3)}\
    {MISS NOT RUN runner-1.3: take it out of misses.txt or restore the test}\
    {1 passed, 1 failed}}}

test runner-mended {a listed miss that now passes fails the suite} -body {
    run_folder runner_mended
} -result {1 {{MISS NOW PASSES runner-1.1: take it out of misses.txt}\
    {miss: runner-1.2 (it expects 1 + 1 to be 3)} {0 passed, 1 failed}}}

test runner-unlisted {a failure that is not listed fails the suite} -body {
    run_folder runner_unlisted
} -result {1 {{FAIL runner-1.2} {1 passed, 1 failed}}}

test runner-no-misses {a folder without misses.txt fails} -body {
    run_folder runner_no_misses
} -match glob -result {1 {{misses: */runner_no_misses/misses.txt not found}}}

test runner-no-reason {a miss without a reason fails} -body {
    run_folder runner_no_reason
} -match glob -result {1 {{misses: */misses.txt:2: 'runner-1.2' gives no reason}}}

test runner-missing-folder {a folder without test files fails} -body {
    set result [run [info nameofexecutable] tests/all.tcl tests/cases/runner_none]
    dict get $result code
} -result 1

cleanupTests
