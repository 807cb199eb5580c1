# hadra_lingh_1 layout

# Device groups and their finger counts, one finger a group
proc cell_groups {} {
    return {
        aoi_a2_n {row n fingers 1} aoi_b2_n {row n fingers 1}
        aoi_a2_p {row p fingers 1} aoi_b2_p {row p fingers 1}
        aoi_a1_n {row n fingers 1} aoi_b1_n {row n fingers 1}
        aoi_a1_p {row p fingers 1} aoi_b1_p {row p fingers 1}
        inv_n {row n fingers 1} inv_p {row p fingers 1}
    }
}

# Draw the cell from its width vector
#
# The lower half holds the A2 and B2 devices and the output inverter, the
# upper half the A1 and B1 devices. Neither li nor met1 can pass the VPWR
# rail, so both nets that join the halves cross it on poly: HN on the
# inverter column, which runs up past the upper pfet row to a contact in
# the upper channel, and P on a gateless poly jumper at the right edge.
# The inverter column jogs left between the pfet rows, which leaves the
# upper channel room for its four poly contacts.
#
# Neighbouring gates sit 0.475 um apart or more, so that the diffusion of
# the wider finger stays 0.075 um from the poly of the narrower one.
proc draw_cell {sizes} {
    dict for {group widths} [hadra::plan [cell_groups] $sizes] {
        set w($group) [lindex $widths 0]
    }

    hadra::frame hadra_lingh_1 5 logic 6
    set h $::hadra::rules::half_h
    set top $::hadra::rules::cell_h
    set endcap $::hadra::rules::poly_endcap

    # gate columns and slot centres
    set xi 0.60
    set xiu 0.50
    set xa2 1.08
    set xb2 1.56
    set xb1 1.02
    set xa1 1.50
    set xj 2.05
    set x0 0.26
    set x1 0.84
    set x2 1.32
    set x3 1.775
    set u0 0.805
    set u1 1.26
    set u2 1.715
    set cy0 [hadra::channel 0]
    set cy1 [hadra::channel 1]
    set ly0 [hadra::lane 0]
    set ly1 [hadra::lane 1]
    set yh 1.87
    set yn0 0.58
    set yp0 1.98
    set yp1 3.46
    set yn1 3.83
    set xic0 0.54
    set xic1 0.465

    # Set the jumper's poly contacts 0.07 um left of its column, so that
    # their npc clears a mirrored neighbour's by 0.27 um.
    set xjc 1.98

    # lower pull-down: H | INV | GND | A2 | S2 | B2 | HN
    hadra::gate 0 n $xi $w(inv_n) nfetlvt
    hadra::gate 0 n $xa2 $w(aoi_a2_n) nfetlvt
    hadra::gate 0 n $xb2 $w(aoi_b2_n) nfetlvt
    lassign [hadra::slot 0 n $x0 $w(inv_n)] hn1 hn2
    lassign [hadra::slot 0 n $x1 [expr {min($w(inv_n), $w(aoi_a2_n))}]] l1 l2
    hadra::strap $x1 0 $l2
    lassign [hadra::slot 0 n $x3 $w(aoi_b2_n)] l1 l2
    hadra::strap $x3 [expr {min($l1, $yn0 - 0.085)}] [expr {max($l2, $yn0 + 0.085)}]

    # lower pull-up: H | INV | VPWR | A2 | P | B2 | VPWR
    hadra::gate 0 p $xi $w(inv_p) [hadra::fet_type p [hadra::flavour $sizes inv_p]]
    hadra::gate 0 p $xa2 $w(aoi_a2_p) [hadra::fet_type p [hadra::flavour $sizes aoi_a2_p]]
    hadra::gate 0 p $xb2 $w(aoi_b2_p) [hadra::fet_type p [hadra::flavour $sizes aoi_b2_p]]
    lassign [hadra::slot 0 p $x0 $w(inv_p)] hp1 hp2
    lassign [hadra::slot 0 p $x1 [expr {min($w(inv_p), $w(aoi_a2_p))}]] l1 l2
    hadra::strap $x1 $l1 $h
    lassign [hadra::slot 0 p $x2 [expr {min($w(aoi_a2_p), $w(aoi_b2_p))}]] l1 l2
    hadra::strap $x2 [expr {min($l1, $yp0 - 0.085)}] $l2
    lassign [hadra::slot 0 p $x3 $w(aoi_b2_p)] l1 l2
    hadra::strap $x3 $l1 $h

    # lead H along the left edge
    #
    # The strap keeps clear of the inverter's poly contact, which takes the
    # lane beside it, so the H pin sits on the strap above the channel.
    hadra::li 0.115 $hn1 0.285 $hp2
    hadra::li 0.115 [expr {$yh - 0.085}] [expr {$x0 + 0.085}] $hp2

    # take HN from the pull-down to the inverter column over met1
    hadra::pcon $xic0 $cy0 $xi y
    hadra::mcon $xic0 $cy0
    hadra::mcon $x3 $yn0
    hadra::m1 0.395 [expr {$yn0 - 0.115}] [expr {$x3 + 0.145}] [expr {$yn0 + 0.115}]
    hadra::m1 0.395 [expr {$yn0 - 0.115}] 0.685 [expr {$cy0 + 0.115}]

    # take P from the pull-up to the jumper over met1
    #
    # The via sits 0.08 um right of the contact, so that its met1 keeps
    # 0.14 um from a router's via on the B2 pin.
    hadra::pcon $xjc $cy0 $xj y
    hadra::li [expr {$xjc - 0.085}] [expr {$cy0 - 0.085}] 2.145 [expr {$cy0 + 0.085}]
    hadra::mcon 2.06 $cy0
    hadra::mcon $x2 $yp0
    hadra::m1 [expr {$x2 - 0.145}] [expr {$yp0 - 0.115}] 2.205 [expr {$yp0 + 0.115}]
    hadra::m1 1.915 [expr {$cy0 - 0.115}] 2.205 [expr {$yp0 + 0.115}]

    # upper pull-up: P | B1 | HN | A1 | P
    hadra::gate 1 p $xb1 $w(aoi_b1_p) [hadra::fet_type p [hadra::flavour $sizes aoi_b1_p]]
    hadra::gate 1 p $xa1 $w(aoi_a1_p) [hadra::fet_type p [hadra::flavour $sizes aoi_a1_p]]
    set slot_top [lindex [hadra::keep 1 p] 1]
    lassign [hadra::slot 1 p $u0 $w(aoi_b1_p)] l1 l2
    hadra::strap $u0 [expr {min($l1, $yp1 - 0.085)}] [expr {max($l2, $yp1 + 0.085)}]
    lassign [hadra::slot 1 p $u1 [expr {min($w(aoi_b1_p), $w(aoi_a1_p))}]] l1 l2
    hadra::strap $u1 $l1 [expr {max($l2, $yn1 + 0.085)}]
    lassign [hadra::slot 1 p $u2 $w(aoi_a1_p)] l1 l2
    hadra::strap $u2 [expr {min($l1, $yp1 - 0.085)}] $slot_top

    # join P over the pull-up row and lead it to the jumper
    hadra::m1_wire $u0 $u2 $yp1
    hadra::pcon $xjc $cy1 $xj y
    hadra::li [expr {$u2 - 0.085}] [expr {$slot_top - 0.17}] [expr {$xjc + 0.085}] $slot_top
    hadra::strap $xjc [expr {$slot_top - 0.17}] $cy1

    # upper pull-down: HN | B1 | S1 | A1 | GND
    hadra::gate 1 n $xb1 $w(aoi_b1_n) nfetlvt
    hadra::gate 1 n $xa1 $w(aoi_a1_n) nfetlvt
    set slot_bottom [lindex [hadra::keep 1 n] 0]
    lassign [hadra::slot 1 n $u0 $w(aoi_b1_n)] l1 l2
    hadra::strap $u0 $slot_bottom $l2
    lassign [hadra::slot 1 n $u2 $w(aoi_a1_n)] l1 l2
    hadra::strap $u2 $l1 $top

    # bring HN from both upper rows to the inverter column
    hadra::pcon $xic1 $cy1 $xiu y
    hadra::strap $xic1 [expr {$yn1 - 0.085}] [expr {$slot_bottom + 0.17}]
    hadra::li [expr {$xic1 - 0.085}] $slot_bottom [expr {$u0 + 0.085}] [expr {$slot_bottom + 0.17}]
    hadra::m1_wire $xic1 $u1 $yn1

    # poly columns
    lassign [hadra::span 0 n $w(inv_n)] bottom_i
    lassign [hadra::span 0 n $w(aoi_a2_n)] bottom_a2
    lassign [hadra::span 0 n $w(aoi_b2_n)] bottom_b2
    set ptop [expr {[lindex [hadra::span 0 p $w(aoi_a2_p)] 1] + $endcap}]
    set pbottom [expr {[lindex [hadra::span 1 p $w(aoi_b1_p)] 0] - $endcap}]
    set top_b1 [lindex [hadra::span 1 n $w(aoi_b1_n)] 1]
    set top_a1 [lindex [hadra::span 1 n $w(aoi_a1_n)] 1]
    hadra::poly $xa2 [expr {$bottom_a2 - $endcap}] $ptop
    hadra::poly $xb2 [expr {$bottom_b2 - $endcap}] $ptop
    hadra::poly $xj $cy0 $cy1
    hadra::poly $xb1 $pbottom [expr {$top_b1 + $endcap}]
    hadra::poly $xa1 $pbottom [expr {$top_a1 + $endcap}]

    # jog the inverter column left between the pull-up rows
    set jog 2.62
    hadra::poly $xi [expr {$bottom_i - $endcap}] [expr {$jog + 0.15}]
    hadra::rect poly [expr {$xiu - 0.075}] $jog [expr {$xi + 0.075}] [expr {$jog + 0.15}]
    hadra::poly $xiu $jog $cy1

    # input contacts, each with li over its pin square
    hadra::pcon 1.02 $cy0 $xa2 y
    hadra::li 0.935 [expr {$ly0 - 0.085}] 1.235 [expr {$ly0 + 0.085}]
    hadra::pcon 1.50 $cy0 $xb2 y
    hadra::li 1.415 [expr {$ly0 - 0.085}] 1.695 [expr {$ly0 + 0.085}]
    hadra::pcon $xb1 $cy1 $xb1 y
    hadra::li 0.935 [expr {$ly1 - 0.085}] 1.235 [expr {$ly1 + 0.085}]
    hadra::pcon $xa1 $cy1 $xa1 y
    hadra::li 1.415 [expr {$ly1 - 0.085}] 1.695 [expr {$ly1 + 0.085}]

    hadra::finish

    # pins on li1 track crossings
    hadra::pin A1 1.61 $ly1 input 1
    hadra::pin A2 1.15 $ly0 input 2
    hadra::pin B1 1.15 $ly1 input 3
    hadra::pin B2 1.61 $ly0 input 4
    hadra::pin H 0.23 $yh output 5
}
