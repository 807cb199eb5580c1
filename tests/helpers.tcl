# Test helpers

# Run a command and capture its exit code and both streams
#
# Returns a dict of code, stdout and stderr. A command that could not be
# started or was killed gets its error code in place of a number, so that
# no test can read it as a clean exit.
proc run {args} {
    close [file tempfile out hadra-test]
    close [file tempfile err hadra-test]
    set code 0
    if {[catch {exec {*}$args > $out 2> $err} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code "$status: $message"
        }
    }
    set result [dict create code $code]
    foreach {stream path} [list stdout $out stderr $err] {
        set channel [open $path r]
        dict set result $stream [read $channel]
        close $channel
        file delete $path
    }
    return $result
}

# Return a fresh scratch folder path under /tmp
proc scratch {name} {
    set path [file join /tmp hadra-test-[pid]-$name]
    file delete -force $path
    return $path
}

# Return the cell names, one for each folder under cells/
proc cell_names {root} {
    lsort [lmap folder [glob -nocomplain -types d -directory [file join $root cells] *] {
        file tail $folder
    }]
}
