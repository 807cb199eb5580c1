# Sampler block settings

set design sampler
set platform $::env(FLOW_HOME)/platforms/sky130hd
set build [file normalize build]
set results [file join $build block]

# kit and hadra views
set tech_lef $platform/lef/sky130_fd_sc_hd.tlef
set kit_lef $platform/lef/sky130_fd_sc_hd_merged.lef
set site_lef lef/hadra_site.lef
set liberty lib/hadra__tt_025C_0v50.lib
set cells [lsort [lmap folder [glob -types d cells/*] {file tail $folder}]]
set verilog rtl/sampler.v

# floorplan in um; the core starts on a 5.44 um row pair
set die_area {0 0 115.92 43.52}
set core_area {5.52 10.88 110.4 32.64}
set tap_master sky130_fd_sc_hd__tapvpwrvgnd_1
set tap_distance 14
set fill_masters {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}

# Fixed groups of hadra cells at each column where kit taps sit in both
# halves of a double row, taken from the bottom left: the first group
# ends at the column's left side and the second starts at its right side.
# Each cell next to the column abuts taps in both halves and each outer
# cell abuts fill, so every cell meets taps and fill on both of its edges.
# Two instances have four edges, too few for taps and fill on both sides
# and another hadra cell, so the hadra_r3_1 and hadra_rq3_1 have three.
set columns {
    {{y0 x0} {x1 y1}}
    {{rq0 rq1} {rq2}}
    {{t0 y2} {y3 t1}}
    {{x2 t2} {t3 x3}}
    {{r0 r1} {r2}}
    {{g0 k0} {k1 g1}}
    {{k2 g2} {g3 k3}}
}

# hadra taps, which have no logic and so are added by the floorplan
# rather than read from the netlist
set taps {t0 t1 t2 t3}
set tap_cell hadra_tap_1

# power grid
set rail_width 0.48
set row_height 2.72
set strap_width 1.6
set strap_pitch 13.6
set strap_offset 6.8

# pins and routing
set pin_layers {met3 met2}
set routing_layers {met1 met5}
set place_density 0.5

# sites kept free each side of a placed hadra cell, for fill
set padding 1

# Return the thread count of a step, from BLOCK_THREADS or every core
proc block_threads {} {
    if {[info exists ::env(BLOCK_THREADS)]} {
        return $::env(BLOCK_THREADS)
    }
    return [exec nproc]
}

# Read the kit's and the cells' LEF, and the committed typical Liberty
#
# The Liberty gives every logic master a cell when the netlist is linked,
# which without it warns ORD-2011 once for each hadra master.
proc read_views {} {
    global tech_lef kit_lef site_lef cells build liberty
    read_lef $tech_lef
    read_lef $kit_lef
    read_lef $site_lef
    foreach cell $cells {
        read_lef [file join $build lef $cell.lef]
    }
    read_liberty $liberty
}

# Read the block's checks
source block/checks.tcl

# Print a step's wall time
proc step_done {step start} {
    puts "block: $step took [expr {[clock seconds] - $start}] s"
}
