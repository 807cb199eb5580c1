# Kit bench

source [file join [file dirname [file dirname [file normalize [info script]]]] char characterise.tcl]
source [file join [file dirname [file normalize [info script]]] drive.tcl]

namespace eval kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # hadra cell, kit cell, and each hadra pin's kit pin where they differ;
    # the kit's a22o and o22a pair A1 with A2 and B1 with B2. A hadra cell
    # beside two kit cells together names both, with a map for each, and
    # each map names every pin that its kit cell takes.
    variable pairs {
        hadra_xor2_1 sky130_fd_sc_hd__xor2_1 {}
        hadra_xor2_2 sky130_fd_sc_hd__xor2_2 {}
        hadra_lingh_1 sky130_fd_sc_hd__a22o_1 {A2 A1 B2 A2 A1 B1 B1 B2 H X}
        hadra_hypq_1 sky130_fd_sc_hd__o22a_1 {A2 A1 B2 A2 A1 B1 B1 B2 Q X}
        hadra_r3_1 sky130_fd_sc_hd__a211o_1 {RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X}
        hadra_rq3_1 {sky130_fd_sc_hd__a211o_1 sky130_fd_sc_hd__o211a_1} {
            {RTOP B1 RMID C1 QFLEX A1 RBOT A2 R X}
            {QTOP B1 QMID C1 RFLEX A1 QBOT A2 Q X}
        }
    }
    variable corners {tt 25 ss -40}
    variable ramps_ns {tt 50 ss 5000}
    variable vdd 0.5
    variable load_ff 4
    variable settle_band 0.1
    variable first_window_ns 2.0e6
    variable steps 2000
    variable missing "does not switch"
}

# Return the kit's SPICE netlist of sky130_fd_sc_hd
proc kit::library {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "kit: PDK_ROOT is not set"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set path [file join $::env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        error "kit: netlist $path not found"
    }
    return $path
}

# Copy one subckt of a netlist into a file of its own
proc kit::copy_subckt {library cell path} {
    if {![file readable $library]} {
        error "kit: cannot read netlist $library"
    }
    set channel [open $library r]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set inside 0
    foreach line $lines {
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {[regexp -nocase {^\.ends\M} [string trim $line]]} {
                set inside 2
                break
            }
        }
    }
    if {$inside == 0} {
        error "kit: netlist $library has no subckt $cell"
    }
    if {$inside == 1} {
        error "kit: subckt $cell in $library has no .ends"
    }
    set channel [open $path w]
    puts $channel "* $cell, from the kit's SPICE netlist"
    puts $channel [join $found \n]
    close $channel
    return $path
}

# Copy several subckts of a netlist into one file
proc kit::copy_subckts {library cells path} {
    set texts {}
    foreach cell $cells {
        copy_subckt $library $cell $path.part
        set channel [open $path.part r]
        lappend texts [read -nonewline $channel]
        close $channel
    }
    file delete $path.part
    set channel [open $path w]
    puts $channel [join $texts \n]
    close $channel
    return $path
}

# Wrap a kit cell in a subckt with the hadra cell's pin names
#
# pins maps each hadra pin to the kit pin that takes its role; a pin not
# named keeps its name. Appends the wrapper to the netlist file and
# returns its name.
proc kit::wrap {netlist kit_cell model pins} {
    set ports [hadra::spice::ports $netlist $kit_cell kit]
    set names [concat [dict get $model inputs] [dict get $model outputs] {VGND VNB VPB VPWR}]
    set roles [dict create]
    foreach name $names {
        set role [expr {[dict exists $pins $name] ? [dict get $pins $name] : $name}]
        if {$role ni $ports} {
            error "kit: $kit_cell has no port $role for $name"
        }
        if {[dict exists $roles $role]} {
            error "kit: $name and [dict get $roles $role] both take port $role of $kit_cell"
        }
        dict set roles $role $name
    }
    foreach port $ports {
        if {![dict exists $roles $port]} {
            error "kit: port $port of $kit_cell has no role"
        }
    }
    set wrapper ${kit_cell}_pins
    set channel [open $netlist a]
    puts $channel "\n* $kit_cell with the pin names of [dict get $model module]"
    puts $channel ".subckt $wrapper $names"
    puts $channel "xkit [lmap port $ports {dict get $roles $port}] $kit_cell"
    puts $channel ".ends"
    close $channel
    return $wrapper
}

# Wrap several kit cells in one subckt with the hadra cell's pin names
#
# maps holds, for each kit cell, the kit pin of every hadra pin that it
# takes; the supplies keep their names. Every kit port needs a role, every
# hadra input a kit cell and every output exactly one. Appends the wrapper
# to the netlist file and returns its name.
proc kit::wrap_several {netlist kit_cells model maps} {
    set supplies {VGND VNB VPB VPWR}
    set names [concat [dict get $model inputs] [dict get $model outputs] $supplies]
    set taken [dict create]
    set instances {}
    foreach kit_cell $kit_cells pins $maps {
        set ports [hadra::spice::ports $netlist $kit_cell kit]
        set roles [dict create]
        foreach supply $supplies {
            dict set roles $supply $supply
        }
        dict for {name role} $pins {
            if {$name ni $names} {
                error "kit: $name is no pin of [dict get $model module]"
            }
            if {$role ni $ports} {
                error "kit: $kit_cell has no port $role for $name"
            }
            if {[dict exists $roles $role]} {
                error "kit: $name and [dict get $roles $role] both take port $role of $kit_cell"
            }
            dict set roles $role $name
            dict lappend taken $name $kit_cell
        }
        foreach port $ports {
            if {![dict exists $roles $port]} {
                error "kit: port $port of $kit_cell has no role"
            }
        }
        lappend instances "x[llength $instances] [lmap port $ports {dict get $roles $port}] $kit_cell"
    }
    foreach name [dict get $model inputs] {
        if {![dict exists $taken $name]} {
            error "kit: no kit cell takes $name"
        }
    }
    foreach name [dict get $model outputs] {
        if {![dict exists $taken $name] || [llength [dict get $taken $name]] != 1} {
            error "kit: [expr {[dict exists $taken $name] ? [llength [dict get $taken $name]] : 0}] kit cells drive $name, not one"
        }
    }
    set wrapper [join $kit_cells _]_pins
    set channel [open $netlist a]
    puts $channel "\n* [join $kit_cells { and }] with the pin names of [dict get $model module]"
    puts $channel ".subckt $wrapper $names"
    puts $channel [join $instances \n]
    puts $channel ".ends"
    close $channel
    return $wrapper
}

# Return the nodes of one edge instance in port order
#
# VPWR and VPB share a supply of the instance's own, so that its charge
# is the cell's alone. Side inputs at 1 sit on a shared high node.
proc kit::nodes {ports model instance} {
    return [drive::nodes $ports $model $instance p[dict get $instance tag] high kit]
}

# Return the nodes of one leakage instance in port order
proc kit::leakage_nodes {ports model k} {
    set inputs [dict create]
    set index 0
    foreach name [dict get $model inputs] {
        dict set inputs $name li${k}_$index
        incr index
    }
    return [hadra::spice::nodes $ports $model lp$k $inputs lo$k kit]
}

# Check that a netlist has every port of a model and only known ports
proc kit::check_ports {ports model cell} {
    foreach name [concat [dict get $model inputs] [dict get $model outputs] {VPWR VGND VPB VNB}] {
        if {$name ni $ports} {
            error "kit: $cell has no port $name"
        }
    }
    foreach port $ports {
        if {$port ni [concat [dict get $model inputs] [dict get $model outputs] {VPWR VGND VPB VNB}]} {
            error "kit: port $port of $cell has no role"
        }
    }
}

# Format a time in ns as seconds for ngspice
proc kit::seconds {ns} {
    return [format %.6e [expr {$ns * 1e-9}]]
}

# Write the deck of one cell for one window
#
# Each edge instance starts from the operating point and sees one input
# ramp. The leakage instances hold every input state in DC and are read
# from the operating point before the transient; a cell whose leakage
# takes decks of its own (hadra::char::leakage_apart) has none here. A
# delay is measured only where the output passes half the supply, because
# ngspice reports a measure that finds no crossing as an error.
proc kit::deck {path cell model ports instances vdd window_ns ramp_ns header netlist options} {
    variable steps
    variable load_ff
    set outputs [dict get $model outputs]
    set inputs [dict get $model inputs]
    set full_ramp [expr {$ramp_ns / 0.6}]
    set edge [drive::edge_ns $window_ns]
    set stop [expr {$edge + $window_ns}]
    set end [seconds [expr {$edge + 0.999 * $window_ns}]]
    set half [expr {$vdd / 2.0}]

    set lines [list "* kit bench $cell" ".include $header" ".include $options" ".include $netlist" \
        "vhigh high 0 $vdd"]

    # add edge instances
    foreach instance $instances {
        set tag [dict get $instance tag]
        set loaded [lsearch -exact $outputs [lindex [dict get $instance arc] 1]]
        set start [expr {[dict get $instance start] * $vdd}]
        lappend lines "x$tag [join [nodes $ports $model $instance]] $cell" "vp$tag p$tag 0 $vdd"
        lappend lines [format "vin%s in%s 0 pwl(0 %g %s %g %s %g)" $tag $tag $start \
            [seconds $edge] $start [seconds [expr {$edge + $full_ramp}]] [expr {$vdd - $start}]]
        lappend lines "cload$tag out${tag}_$loaded 0 ${load_ff}f"
    }

    # add leakage instances and read them at the operating point
    set last [expr {[hadra::char::leakage_apart $model] ? -1 : "end"}]
    lassign [leakage_lines $cell $model $ports $vdd 0 $last] circuit control
    lappend lines {*}$circuit .control op {*}$control

    # measure each edge
    lappend lines "tran [seconds [expr {$window_ns / $steps}]] [seconds $stop]"
    foreach instance $instances {
        set tag [dict get $instance tag]
        set out out${tag}_[lsearch -exact $outputs [lindex [dict get $instance arc] 1]]
        set edge_out [dict get $instance edge]
        set edge_in [expr {[dict get $instance start] ? "fall" : "rise"}]
        set interval "from=[seconds $edge] to=[seconds $stop]"
        lappend lines \
            "meas tran x$tag [expr {$edge_out eq "rise" ? "max" : "min"}] v($out) $interval" \
            "meas tran e$tag find v($out) at=$end" \
            "meas tran q$tag integ i(vp$tag) $interval" \
            "meas tran s$tag find i(vp$tag) at=$end" \
            "meas tran c$tag integ i(vin$tag) $interval" \
            "meas tran g$tag find i(vin$tag) at=$end" \
            "if x$tag [expr {$edge_out eq "rise" ? ">" : "<"}] $half" \
            "meas tran d$tag trig v(in$tag) val=$half $edge_in=1 targ v($out) val=$half $edge_out=1" \
            end
    }
    lappend lines .endc .end

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Return the leakage instances of states first to last and their prints
#
# Returns the circuit lines and the control lines.
proc kit::leakage_lines {cell model ports vdd first last} {
    set inputs [dict get $model inputs]
    set circuit {}
    set control {}
    set k $first
    foreach state [lrange [hadra::function::states $inputs] $first $last] {
        lappend circuit "xl$k [join [leakage_nodes $ports $model $k]] $cell" "vlp$k lp$k 0 $vdd"
        lappend control "let ls$k = i(vlp$k)" "print ls$k"
        set i 0
        foreach name $inputs {
            lappend circuit "vli${k}_$i li${k}_$i 0 [expr {[dict get $state $name] * $vdd}]"
            lappend control "let la${k}_$i = i(vli${k}_$i)" "print la${k}_$i"
            incr i
        }
        incr k
    }
    return [list $circuit $control]
}

# Write the leakage decks of a cell with many input states
#
# Each deck holds the leakage instances of at most the characteriser's
# most_states_together states and reads them at one operating point, with
# the tolerances of hadra::char::leakage_decks.
# Returns the paths of the decks, stem_0.sp and on.
proc kit::leakage_decks {stem cell model ports vdd header netlist options} {
    set most $::hadra::char::most_states_together
    set count [llength [hadra::function::states [dict get $model inputs]]]
    set decks {}
    for {set first 0} {$first < $count} {incr first $most} {
        lassign [leakage_lines $cell $model $ports $vdd $first [expr {$first + $most - 1}]] circuit control
        set path ${stem}_[llength $decks].sp
        set channel [open $path w]
        puts $channel [join [list "* kit bench $cell leakage" ".include $header" ".include $options" \
            ".include $netlist" ".option abstol=1e-21 vntol=1e-12" {*}$circuit .control op {*}$control \
            quit .endc .end] \n]
        close $channel
        lappend decks $path
    }
    return $decks
}

# Return the edges that do not switch
#
# An edge switches when its output passes half the supply and ends the
# window within settle_band of the supply from the rail it should reach.
# Returns a message for each edge that does not.
proc kit::stuck {values instances vdd} {
    variable settle_band
    set band [expr {$settle_band * $vdd}]
    set half [expr {$vdd / 2.0}]
    set stuck {}
    foreach instance $instances {
        set tag [dict get $instance tag]
        set edge [dict get $instance edge]
        set name "[drive::arc_name [dict get $instance arc]] ($edge)"
        set extreme [hadra::spice::value $values x$tag kit]
        set level [hadra::spice::value $values e$tag kit]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {($edge eq "rise" && $extreme <= $half) || ($edge eq "fall" && $extreme >= $half)} {
            lappend stuck [format "%s never passes %.3f V" $name $half]
        } elseif {abs($level - $rail) > $band} {
            lappend stuck [format "%s ends at %.3f V, not within %.3f V of %.2f V" $name $level $band $rail]
        }
    }
    return $stuck
}

# Return the worst delay in ns, or nothing when an edge never crosses
proc kit::worst_delay {values instances vdd} {
    set half [expr {$vdd / 2.0}]
    set worst ""
    foreach instance $instances {
        set tag [dict get $instance tag]
        set edge [dict get $instance edge]
        set extreme [hadra::spice::value $values x$tag kit]
        if {($edge eq "rise" && $extreme <= $half) || ($edge eq "fall" && $extreme >= $half)} {
            return ""
        }
        set delay [expr {[hadra::spice::value $values d$tag kit] * 1e9}]
        if {$delay <= 0} {
            error "kit: [drive::arc_name [dict get $instance arc]] ($edge) has a delay that is not positive"
        }
        if {$worst eq "" || $delay > $worst} {
            set worst $delay
        }
    }
    return $worst
}

# Return the mean supply energy per output edge in fJ
#
# The standing current at the end of the window is taken off over the
# whole window, so that leakage does not count as switching energy.
proc kit::energy {values instances vdd window_ns} {
    set total 0.0
    set seconds [expr {$window_ns * 1e-9}]
    foreach instance $instances {
        set tag [dict get $instance tag]
        set charge [hadra::spice::value $values q$tag kit]
        set standing [hadra::spice::value $values s$tag kit]
        set total [expr {$total - $vdd * ($charge - $standing * $seconds) * 1e15}]
    }
    return [expr {$total / [llength $instances]}]
}

# Return the mean input capacitance in fF
#
# Each edge gives the charge through its input source over the window,
# less its standing current; the edges of a pin are averaged, and then
# the pins.
proc kit::capacitance {values instances vdd window_ns} {
    set seconds [expr {$window_ns * 1e-9}]
    set sums [dict create]
    set counts [dict create]
    foreach instance $instances {
        set tag [dict get $instance tag]
        set pin [lindex [dict get $instance arc] 0]
        set charge [hadra::spice::value $values c$tag kit]
        set standing [hadra::spice::value $values g$tag kit]
        if {![dict exists $sums $pin]} {
            dict set sums $pin 0.0
        }
        dict set sums $pin [expr {[dict get $sums $pin] + abs($charge - $standing * $seconds) / $vdd * 1e15}]
        dict incr counts $pin
    }
    set total 0.0
    dict for {pin sum} $sums {
        set total [expr {$total + $sum / [dict get $counts $pin]}]
    }
    return [expr {$total / [dict size $sums]}]
}

# Return the mean leakage over every input state in pW
#
# The power is that of every source, the inputs held high as well as the
# supply.
proc kit::leakage {values inputs vdd} {
    set states [hadra::function::states $inputs]
    set total 0.0
    set k 0
    foreach state $states {
        set power [expr {-$vdd * [hadra::spice::value $values ls$k kit]}]
        set i 0
        foreach name $inputs {
            set current [hadra::spice::value $values la${k}_$i kit]
            set power [expr {$power - [dict get $state $name] * $vdd * $current}]
            incr i
        }
        set total [expr {$total + $power * 1e12}]
        incr k
    }
    return [expr {$total / [llength $states]}]
}

# Reduce one run to the figures of a cell
#
# delay_ns and energy_fj are "does not switch" when an edge is stuck.
proc kit::figures {values model instances vdd window_ns} {
    variable missing
    if {![llength $instances]} {
        error "kit: no edges to reduce"
    }
    set stuck [stuck $values $instances $vdd]
    set result [dict create stuck $stuck]
    if {[llength $stuck]} {
        dict set result delay_ns $missing
        dict set result energy_fj $missing
    } else {
        dict set result delay_ns [worst_delay $values $instances $vdd]
        dict set result energy_fj [energy $values $instances $vdd $window_ns]
    }
    dict set result leakage_pw [leakage $values [dict get $model inputs] $vdd]
    dict set result capacitance_ff [capacitance $values $instances $vdd $window_ns]
    return $result
}

# Run ngspice on one window and return its values
proc kit::simulate {folder cell model ports instances window_ns ramp_ns header netlist} {
    variable vdd
    variable root
    set deck [file join $folder [format "kit_%.0f.sp" $window_ns]]
    deck $deck $cell $model $ports $instances $vdd $window_ns $ramp_ns $header $netlist \
        [file join $root char options.spice]

    set values [hadra::spice::values [hadra::spice::run $deck kit]]

    # take leakage from decks of their own where the states are many
    if {[hadra::char::leakage_apart $model]} {
        foreach deck [leakage_decks [file join $folder kit_leakage] $cell $model $ports $vdd $header $netlist \
                [file join $root char options.spice]] {
            set values [dict merge $values [hadra::spice::values [hadra::spice::run $deck kit]]]
        }
    }
    return $values
}

# Measure one cell at one corner
#
# A first long run gives the delays, and a second runs in a window sized
# from them when the first does not fit. A cell with an edge that never
# crosses half the supply in the first run keeps that run.
proc kit::measure {folder cell model netlist process ramp_ns header} {
    variable first_window_ns
    variable vdd
    set folder [file normalize $folder]
    set netlist [file normalize $netlist]
    set header [file normalize $header]
    file mkdir $folder
    set ports [hadra::spice::ports $netlist $cell kit]
    check_ports $ports $model $cell
    set instances [drive::instances $model [hadra::function::arcs $model]]

    set window $first_window_ns
    puts "kit: $cell at $process, window $window ns"
    set values [simulate $folder $cell $model $ports $instances $window $ramp_ns $header $netlist]
    set slowest [worst_delay $values $instances $vdd]
    if {$slowest ne ""} {
        set next [drive::next_window $window $slowest]
        if {$next ne ""} {
            set window $next
            puts [format "kit: %s at %s, again with window %.6g ns for a %.4g ns delay" \
                $cell $process $window $slowest]
            set values [simulate $folder $cell $model $ports $instances $window $ramp_ns $header $netlist]
        }
    }
    set result [figures $values $model $instances $vdd $window]
    foreach message [dict get $result stuck] {
        puts "kit: $cell at $process: $message"
    }
    dict set result window_ns $window
    return $result
}

# Return the kit's cell LEF
proc kit::kit_lef {} {
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    return [file join $::env(PDK_ROOT) $pdk libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

# Round a number to the given significant digits without an exponent
proc kit::significant {value digits} {
    if {$value == 0} {
        return 0
    }
    set decimals [expr {max(0, $digits - 1 - int(floor(log10(abs($value)))))}]
    return [format %.${decimals}f $value]
}

# Format a figure for the table
proc kit::show {value} {
    variable missing
    if {$value eq $missing} {
        return $value
    }
    return [significant $value 4]
}

# Return the ratio of two figures, or a dash when either is missing
proc kit::ratio {hadra kit} {
    if {![string is double -strict $hadra] || ![string is double -strict $kit] || $kit == 0} {
        return -
    }
    return [significant [expr {$hadra / $kit}] 3]
}

# Return the table of one pair as Markdown lines
proc kit::table {hadra_cell kit_cell hadra kit} {
    set lines [list "| figure | $hadra_cell | $kit_cell | ratio |" "|---|---|---|---|"]
    foreach {key label} {
        delay_ns "worst delay (ns)"
        energy_fj "energy per output transition (fJ)"
        leakage_pw "leakage (pW)"
        capacitance_ff "input capacitance (fF)"
        area_um2 "area (um2)"
        window_ns "window (ns)"
    } {
        set a [dict get $hadra $key]
        set b [dict get $kit $key]
        set ratio [expr {$key eq "window_ns" ? "" : [ratio $a $b]}]
        lappend lines "| $label | [show $a] | [show $b] | $ratio |"
    }
    return $lines
}

# Run the bench on every pair at every corner
proc kit::main {} {
    variable root
    variable pairs
    variable corners
    variable ramps_ns
    variable vdd
    variable load_ff
    set start [clock milliseconds]
    set folder [file join $root build kit]
    file delete -force $folder
    set library [library]

    set tables {}
    foreach {process temp} $corners {
        set ramp [dict get $ramps_ns $process]
        lappend tables "" "## $process, $temp C, ramp $ramp ns (20 % to 80 %), load $load_ff fF, $vdd V"
        foreach {hadra_cell kit_cell pins} $pairs {
            set model [hadra::function::cell_model $root $hadra_cell kit]
            set netlist [file join $root build extracted $hadra_cell.spice]
            if {![file isfile $netlist]} {
                error "kit: $netlist not found; run make extract"
            }
            set run [file join $folder $process $hadra_cell]
            file mkdir $run
            set header [hadra::corner::header [file join $run header.spice] $process $temp $vdd]
            set hadra [measure $run $hadra_cell $model $netlist $process $ramp $header]

            set run [file join $folder $process [join $kit_cell _]]
            file mkdir $run
            set header [hadra::corner::header [file join $run header.spice] $process $temp $vdd]
            set copy [file join $run [join $kit_cell _].spice]
            if {[llength $kit_cell] > 1} {
                copy_subckts $library $kit_cell $copy
                set measured [wrap_several $copy $kit_cell $model $pins]
            } else {
                copy_subckt $library $kit_cell $copy
                set measured $kit_cell
                if {[llength $pins]} {
                    set measured [wrap $copy $kit_cell $model $pins]
                }
            }
            set kit [measure $run $measured $model $copy $process $ramp $header]
            dict set hadra area_um2 [hadra::char::area [file join $root lef $hadra_cell.lef] $hadra_cell]
            dict set kit area_um2 [tcl::mathop::+ {*}[lmap cell $kit_cell {hadra::char::area [kit_lef] $cell}]]

            lappend tables "" {*}[table $hadra_cell [join $kit_cell " + "] $hadra $kit]
        }
    }
    puts [join $tables \n]
    puts [format "\nkit: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kit::main} message]} {
        puts stderr $message
        exit 1
    }
}
