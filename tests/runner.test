# Test runner tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests helpers.tcl]
source [file join $root tests misses.tcl]
cd $root

# Run the runner on a folder and keep its exit code and key lines
#
# Any FILE arguments after the folder are passed on to the runner.
proc run_runner {folder args} {
    set result [run [info nameofexecutable] tests/all.tcl $folder {*}$args]
    set lines {}
    foreach line [split [dict get $result stdout] \n] {
        if {[regexp {^(MISS|misses:|listed miss|no test file|\d+ passed|  MISS|  FAIL|  SKIP|  miss:)} $line]} {
            lappend lines [string trim $line]
        }
    }
    puts "  runner on [join [list $folder {*}$args]]: exit [dict get $result code], [lindex $lines end]"
    return [list [dict get $result code] $lines [dict get $result stdout]]
}

# Run the runner on one case folder and keep its exit code and key lines
proc run_folder {name args} {
    lrange [run_runner [file join tests cases $name] {*}$args] 0 1
}

test runner-listed {a listed miss whose result matches its pattern passes the suite} -body {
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

test runner-other {a listed test whose result does not match its pattern fails the suite} -body {
    run_folder runner_other
} -result {1 {{FAIL runner-1.2: listed as a miss, but failed with another result}\
    {miss: runner-1.3 (X sits at 0.089 V)} {1 passed, 1 failed}}}

test runner-error {a test that raises an error or breaks is never a miss} -body {
    run_folder runner_error
} -result {1 {{FAIL runner-1.2: listed as a miss, but raised an error}\
    {FAIL runner-1.3: raised an error}\
    {FAIL runner-1.4: listed as a miss, but returned an unexpected code}\
    {1 passed, 3 failed}}}

test runner-setup-cleanup {a listed test whose setup or cleanup fails is no miss} -body {
    run_folder runner_setup_cleanup
} -result {1 {{FAIL runner-1.2: listed as a miss, but its cleanup failed}\
    {FAIL runner-1.3: listed as a miss, but its setup failed} {1 passed, 2 failed}}}

test runner-skipped {a skipped test fails the suite} -body {
    run_folder runner_skipped
} -result {1 {{SKIP runner-1.2: nothing may be skipped}\
    {SKIP runner-1.3: nothing may be skipped} {1 passed, 2 failed}}}

test runner-no-misses {a folder without misses.txt fails} -body {
    run_folder runner_no_misses
} -match glob -result {1 {{misses: */runner_no_misses/misses.txt not found}}}

test runner-no-reason {a miss without a reason fails} -body {
    run_folder runner_no_reason
} -match glob -result {1 {{misses: */misses.txt:2: runner-1.2 gives no reason (reason:)}}}

test runner-no-pattern {a miss without a pattern fails} -body {
    run_folder runner_no_pattern
} -match glob -result {1 {{misses: */misses.txt:2: runner-1.2 gives no pattern (match:)}}}

test runner-garbled {a line that is not test:, match: or reason: fails} -body {
    run_folder runner_garbled
} -match glob -result {1 {{misses: */misses.txt:2: cannot read 'runner-1.2 it expects 1 + 1 to be 3'}}}

test runner-twice {a test listed twice fails} -body {
    run_folder runner_twice
} -match glob -result {1 {{misses: */misses.txt:6: runner-1.2 is listed twice}}}

test runner-subset {only the files given run, and a miss in none of them is named} -body {
    run_folder runner_subset first.test
} -result {0 {{miss: runner-1.2 (it expects 1 + 1 to be 3)}\
    {listed miss runner-3.1 not run: it is in none of the files given}\
    {1 passed, 0 failed}}}

test runner-whole {the whole folder runs every file and fails on a miss that no file runs} -body {
    run_folder runner_subset
} -result {1 {{miss: runner-1.2 (it expects 1 + 1 to be 3)} {FAIL runner-2.1}\
    {MISS NOT RUN runner-3.1: take it out of misses.txt or restore the test}\
    {1 passed, 2 failed}}}

test runner-no-file {a file that is not in the folder fails} -body {
    lmap file {third.test ../runner_listed/cases.test} {
        run_folder runner_subset first.test $file
    }
} -match glob -result {{1 {{no test file third.test in */runner_subset}}}\
    {1 {{no test file ../runner_listed/cases.test in */runner_subset}}}}

test runner-missing-folder {a folder that does not exist fails} -body {
    set result [run [info nameofexecutable] tests/all.tcl tests/cases/runner_none]
    dict get $result code
} -result 1

test runner-pattern {the pin-delay miss of hadra_xor2_2 matches only its one arc 5.00 to 5.49 % slow} -body {
    set pattern [dict get [read_misses tests/misses.txt] loop_runs-3.3.hadra_xor2_2 match]
    puts "  pattern of loop_runs-3.3.hadra_xor2_2: $pattern"
    lmap result [list \
        [list "A to X with B=1 fall +5.04 %"] \
        [list "A to X with B=1 fall +5.00 %"] \
        [list "A to X with B=1 fall +5.49 %"] \
        [list "A to X with B=1 fall +5.50 %"] \
        [list "A to X with B=1 fall -5.04 %"] \
        [list "A to X with B=1 rise +5.04 %"] \
        [list "B to X with A=1 fall +5.04 %"] \
        [list "A to X with B=1 fall +5.04 %" "B to X with A=0 rise +6.00 %"] \
        {} \
    ] {
        string match $pattern $result
    }
} -result {1 1 1 0 0 0 0 0 0}

# the real full-rail tests with an ngspice that crashes on the fs deck
test runner-crash {a crash of ngspice on the library's fs deck fails the suite, and is no miss} -setup {
    set folder [scratch runner-crash]
    file mkdir $folder
    set real [lindex [auto_execok ngspice] 0]
    if {$real eq ""} {
        error "ngspice not found"
    }

    # write an ngspice that exits 139 on the library's fs deck only
    set channel [open [file join $folder ngspice] w]
    puts $channel "#!/bin/sh"
    puts $channel "for arg in \"\$@\"; do"
    puts $channel "    case \$arg in"
    puts $channel "        */skew_fs.sp) grep -q extracted/hadra_ \"\$arg\" && exit 139 ;;"
    puts $channel "    esac"
    puts $channel "done"
    puts $channel "exec $real \"\$@\""
    close $channel
    file attributes [file join $folder ngspice] -permissions 0755
    set path $env(PATH)
    set env(PATH) $folder:$path
} -body {
    lassign [run_runner tests skew.test] code lines output
    list $code [lsearch -all -inline -regexp $lines {^(FAIL|miss|\d+ passed)}] \
        [regexp -line {^    skew fs: skew: ngspice exited with status 139 on \S*/skew_fs.sp} $output]
} -cleanup {
    set env(PATH) $path
    file delete -force $folder
} -result {1 {{FAIL skew-4.4.hadra_hypq_1: raised an error} {FAIL skew-4.4.hadra_lingh_1: raised an error}\
    {FAIL skew-4.4.hadra_r3_1: raised an error} {FAIL skew-4.4.hadra_rq3_1: raised an error}\
    {FAIL skew-4.4.hadra_xor2_1: raised an error} {FAIL skew-4.4.hadra_xor2_2: raised an error}\
    {34 passed, 6 failed}} 1}

cleanupTests
