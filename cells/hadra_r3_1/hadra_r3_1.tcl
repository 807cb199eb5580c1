# hadra_r3_1 layout

# Device groups and their finger counts, one finger a group
proc cell_groups {} {
    return {
        aoi_rtop_n {row n fingers 1} aoi_rmid_n {row n fingers 1}
        aoi_rtop_p {row p fingers 1} aoi_rmid_p {row p fingers 1}
        aoi_qflex_n {row n fingers 1} aoi_rbot_n {row n fingers 1}
        aoi_qflex_p {row p fingers 1} aoi_rbot_p {row p fingers 1}
        inv_n {row n fingers 1} inv_p {row p fingers 1}
    }
}

# Draw the R part, R = RTOP | RMID | QFLEX & RBOT, in a band 2.30 um wide
#
# w and kind map the groups of cell_groups to a width and a Magic device type, and x0, a
# multiple of the 0.46 um site, is added to every x. Returns the pins as {name x y class}.
#
# The frame, hadra::finish and the numbering of the pins stay with the
# caller. The lower half holds the output inverter and the RTOP and RMID
# devices, the upper half the QFLEX and RBOT devices. Neither li nor met1
# can pass the VPWR rail, so both nets that join the halves cross it on
# poly. RN takes the inverter column, which runs up past the upper pfet
# row to a contact in the upper channel, and P2, the node under the RMID
# pull-up, takes a gateless poly jumper 2.05 um right of x0. The inverter
# column jogs left between the pfet rows, which leaves the upper channel
# room for its four poly contacts.
#
# Neighbouring gates sit 0.475 um apart or more, so that the diffusion of
# the wider finger stays 0.075 um from the poly of the narrower one.
proc r3_part {w kind x0} {
    set h $::hadra::rules::half_h
    set top $::hadra::rules::cell_h
    set endcap $::hadra::rules::poly_endcap

    # gate columns, slot centres and contact centres
    #
    # The jumper's poly contacts sit 0.07 um left of its column, so that
    # their npc clears a mirrored neighbour's by 0.27 um.
    foreach {name x} {
        xi 0.60 xiu 0.50 xtop 1.08 xmid 1.56 xflex 1.02 xbot 1.50 xj 2.05 xjc 1.98
        lower0 0.26 lower1 0.84 lower2 1.32 lower3 1.775
        upper0 0.805 upper1 1.26 upper2 1.715
        xic0 0.54 xic1 0.465 xvia 2.06 pin_edge 0.23 pin_left 1.15 pin_right 1.61
    } {
        set $name [expr {$x0 + $x}]
    }
    set cy0 [hadra::channel 0]
    set cy1 [hadra::channel 1]
    set ly0 [hadra::lane 0]
    set ly1 [hadra::lane 1]
    set yr 1.87
    set yn0 0.58
    set yp0 1.98
    set yp1 3.46
    set yn1 3.83

    # lower pull-down: R | INV | GND | RTOP | RN | RMID | GND
    hadra::gate 0 n $xi [dict get $w inv_n] [dict get $kind inv_n]
    hadra::gate 0 n $xtop [dict get $w aoi_rtop_n] [dict get $kind aoi_rtop_n]
    hadra::gate 0 n $xmid [dict get $w aoi_rmid_n] [dict get $kind aoi_rmid_n]
    lassign [hadra::slot 0 n $lower0 [dict get $w inv_n]] rn1 rn2
    lassign [hadra::slot 0 n $lower1 [expr {min([dict get $w inv_n], [dict get $w aoi_rtop_n])}]] l1 l2
    hadra::strap $lower1 0 $l2
    lassign [hadra::slot 0 n $lower2 [expr {min([dict get $w aoi_rtop_n], [dict get $w aoi_rmid_n])}]] l1 l2
    hadra::strap $lower2 [expr {min($l1, $yn0 - 0.085)}] [expr {max($l2, $yn0 + 0.085)}]
    lassign [hadra::slot 0 n $lower3 [dict get $w aoi_rmid_n]] l1 l2
    hadra::strap $lower3 0 $l2

    # lower pull-up: R | INV | VPWR | RTOP | P1 | RMID | P2
    #
    # P1 joins only the two stacked pull-ups, so its slot takes no contact.
    hadra::gate 0 p $xi [dict get $w inv_p] [dict get $kind inv_p]
    hadra::gate 0 p $xtop [dict get $w aoi_rtop_p] [dict get $kind aoi_rtop_p]
    hadra::gate 0 p $xmid [dict get $w aoi_rmid_p] [dict get $kind aoi_rmid_p]
    lassign [hadra::slot 0 p $lower0 [dict get $w inv_p]] rp1 rp2
    lassign [hadra::slot 0 p $lower1 [expr {min([dict get $w inv_p], [dict get $w aoi_rtop_p])}]] l1 l2
    hadra::strap $lower1 $l1 $h
    lassign [hadra::slot 0 p $lower3 [dict get $w aoi_rmid_p]] l1 l2
    hadra::strap $lower3 [expr {min($l1, $yp0 - 0.085)}] $l2

    # lead R along the left edge
    #
    # The strap keeps clear of the inverter's poly contact, which takes the
    # lane beside it, so the R pin sits on the strap above the channel.
    hadra::li [expr {$lower0 - 0.145}] $rn1 [expr {$lower0 + 0.025}] $rp2
    hadra::li [expr {$lower0 - 0.145}] [expr {$yr - 0.085}] [expr {$lower0 + 0.085}] $rp2

    # take RN from the pull-down to the inverter column over met1
    hadra::pcon $xic0 $cy0 $xi y
    hadra::mcon $xic0 $cy0
    hadra::mcon $lower2 $yn0
    hadra::m1 [expr {$xic0 - 0.145}] [expr {$yn0 - 0.115}] [expr {$lower2 + 0.145}] [expr {$yn0 + 0.115}]
    hadra::m1 [expr {$xic0 - 0.145}] [expr {$yn0 - 0.115}] [expr {$xic0 + 0.145}] [expr {$cy0 + 0.115}]

    # take P2 from the pull-up to the jumper over met1
    #
    # The via sits 0.08 um right of the contact, so that its met1 keeps
    # 0.14 um from a router's via on the RMID pin.
    hadra::pcon $xjc $cy0 $xj y
    hadra::li [expr {$xjc - 0.085}] [expr {$cy0 - 0.085}] [expr {$xvia + 0.085}] [expr {$cy0 + 0.085}]
    hadra::mcon $xvia $cy0
    hadra::mcon $lower3 $yp0
    hadra::m1 [expr {$lower3 - 0.145}] [expr {$yp0 - 0.115}] [expr {$xvia + 0.145}] [expr {$yp0 + 0.115}]
    hadra::m1 [expr {$xvia - 0.145}] [expr {$cy0 - 0.115}] [expr {$xvia + 0.145}] [expr {$yp0 + 0.115}]

    # upper pull-up: P2 | QFLEX | RN | RBOT | P2
    hadra::gate 1 p $xflex [dict get $w aoi_qflex_p] [dict get $kind aoi_qflex_p]
    hadra::gate 1 p $xbot [dict get $w aoi_rbot_p] [dict get $kind aoi_rbot_p]
    set slot_top [lindex [hadra::keep 1 p] 1]
    lassign [hadra::slot 1 p $upper0 [dict get $w aoi_qflex_p]] l1 l2
    hadra::strap $upper0 [expr {min($l1, $yp1 - 0.085)}] [expr {max($l2, $yp1 + 0.085)}]
    lassign [hadra::slot 1 p $upper1 [expr {min([dict get $w aoi_qflex_p], [dict get $w aoi_rbot_p])}]] l1 l2
    hadra::strap $upper1 $l1 [expr {max($l2, $yn1 + 0.085)}]
    lassign [hadra::slot 1 p $upper2 [dict get $w aoi_rbot_p]] l1 l2
    hadra::strap $upper2 [expr {min($l1, $yp1 - 0.085)}] $slot_top

    # join P2 over the pull-up row and lead it to the jumper
    hadra::m1_wire $upper0 $upper2 $yp1
    hadra::pcon $xjc $cy1 $xj y
    hadra::li [expr {$upper2 - 0.085}] [expr {$slot_top - 0.17}] [expr {$xjc + 0.085}] $slot_top
    hadra::strap $xjc [expr {$slot_top - 0.17}] $cy1

    # upper pull-down: RN | QFLEX | S | RBOT | GND
    hadra::gate 1 n $xflex [dict get $w aoi_qflex_n] [dict get $kind aoi_qflex_n]
    hadra::gate 1 n $xbot [dict get $w aoi_rbot_n] [dict get $kind aoi_rbot_n]
    set slot_bottom [lindex [hadra::keep 1 n] 0]
    lassign [hadra::slot 1 n $upper0 [dict get $w aoi_qflex_n]] l1 l2
    hadra::strap $upper0 $slot_bottom $l2
    lassign [hadra::slot 1 n $upper2 [dict get $w aoi_rbot_n]] l1 l2
    hadra::strap $upper2 $l1 $top

    # bring RN from both upper rows to the inverter column
    hadra::pcon $xic1 $cy1 $xiu y
    hadra::strap $xic1 [expr {$yn1 - 0.085}] [expr {$slot_bottom + 0.17}]
    hadra::li [expr {$xic1 - 0.085}] $slot_bottom [expr {$upper0 + 0.085}] [expr {$slot_bottom + 0.17}]
    hadra::m1_wire $xic1 $upper1 $yn1

    # poly columns
    lassign [hadra::span 0 n [dict get $w inv_n]] bottom_i
    lassign [hadra::span 0 n [dict get $w aoi_rtop_n]] bottom_top
    lassign [hadra::span 0 n [dict get $w aoi_rmid_n]] bottom_mid
    set ptop [expr {[lindex [hadra::span 0 p [dict get $w aoi_rtop_p]] 1] + $endcap}]
    set pbottom [expr {[lindex [hadra::span 1 p [dict get $w aoi_qflex_p]] 0] - $endcap}]
    set top_flex [lindex [hadra::span 1 n [dict get $w aoi_qflex_n]] 1]
    set top_bot [lindex [hadra::span 1 n [dict get $w aoi_rbot_n]] 1]
    hadra::poly $xtop [expr {$bottom_top - $endcap}] $ptop
    hadra::poly $xmid [expr {$bottom_mid - $endcap}] $ptop
    hadra::poly $xj $cy0 $cy1
    hadra::poly $xflex $pbottom [expr {$top_flex + $endcap}]
    hadra::poly $xbot $pbottom [expr {$top_bot + $endcap}]

    # jog the inverter column left between the pull-up rows
    set jog 2.62
    hadra::poly $xi [expr {$bottom_i - $endcap}] [expr {$jog + 0.15}]
    hadra::rect poly [expr {$xiu - 0.075}] $jog [expr {$xi + 0.075}] [expr {$jog + 0.15}]
    hadra::poly $xiu $jog $cy1

    # input contacts, each with li over its pin square
    hadra::pcon [expr {$xtop - 0.06}] $cy0 $xtop y
    hadra::li [expr {$pin_left - 0.215}] [expr {$ly0 - 0.085}] [expr {$pin_left + 0.085}] [expr {$ly0 + 0.085}]
    hadra::pcon [expr {$xmid - 0.06}] $cy0 $xmid y
    hadra::li [expr {$pin_right - 0.195}] [expr {$ly0 - 0.085}] [expr {$pin_right + 0.085}] [expr {$ly0 + 0.085}]
    hadra::pcon $xflex $cy1 $xflex y
    hadra::li [expr {$pin_left - 0.215}] [expr {$ly1 - 0.085}] [expr {$pin_left + 0.085}] [expr {$ly1 + 0.085}]
    hadra::pcon $xbot $cy1 $xbot y
    hadra::li [expr {$pin_right - 0.195}] [expr {$ly1 - 0.085}] [expr {$pin_right + 0.085}] [expr {$ly1 + 0.085}]

    # pins on li1 track crossings
    return [list \
        [list QFLEX $pin_left $ly1 input] \
        [list R $pin_edge $yr output] \
        [list RBOT $pin_right $ly1 input] \
        [list RMID $pin_right $ly0 input] \
        [list RTOP $pin_left $ly0 input]]
}

# Place pins, numbered alphabetically from 1
proc place_pins {pins} {
    set index 0
    foreach pin [lsort -index 0 $pins] {
        lassign $pin name x y class
        hadra::pin $name $x $y $class [incr index]
    }
}

# Draw the cell from its width vector
proc draw_cell {sizes} {
    set w [dict create]
    set kind [dict create]
    dict for {group widths} [hadra::plan [cell_groups] $sizes] {
        dict set w $group [lindex $widths 0]
        if {[dict get [cell_groups] $group row] eq "n"} {
            dict set kind $group nfetlvt
        } else {
            dict set kind $group [hadra::fet_type p [hadra::flavour $sizes $group]]
        }
    }

    hadra::frame hadra_r3_1 5 logic 6
    set pins [r3_part $w $kind 0.0]
    hadra::finish
    place_pins $pins
}
