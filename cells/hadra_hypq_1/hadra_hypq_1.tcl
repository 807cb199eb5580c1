# hadra_hypq_1 layout

# Device groups and their finger counts, one finger a group
proc cell_groups {} {
    return {
        oai_a2_n {row n fingers 1} oai_b2_n {row n fingers 1}
        oai_a1_n {row n fingers 1} oai_b1_n {row n fingers 1}
        oai_a2_p {row p fingers 1} oai_b2_p {row p fingers 1}
        oai_a1_p {row p fingers 1} oai_b1_p {row p fingers 1}
        inv_n {row n fingers 1} inv_p {row p fingers 1}
    }
}

# Draw the cell from its width vector
#
# The lower half holds the output inverter and the A2, B2 side of the
# OAI22 (QN = !((A2 | B2) & (A1 | B1))), the upper half its A1, B1 side.
# M and QN cross the VPWR rail on poly: QN on the inverter's gate line,
# which bends to the left edge under the rail, and M on a line at the
# right edge with a contact in each channel.
#
# Neighbouring gates sit 0.48 um apart, so that the diffusion of the
# wider finger stays 0.075 um from the poly of the narrower one.
proc draw_cell {sizes} {
    dict for {group widths} [hadra::plan [cell_groups] $sizes] {
        set w($group) [lindex $widths 0]
    }

    hadra::frame hadra_hypq_1 5 logic 6
    set h $::hadra::rules::half_h
    set endcap $::hadra::rules::poly_endcap

    # gate columns, slot centres and contact centres
    #
    # The QN and M contacts next to the edges sit no closer than 0.32 um
    # to them, which keeps their npc 0.135 um inside the cell, half the
    # npc.2 spacing to a neighbour's.
    set xi 0.60
    set xa2 1.08
    set xb2 1.56
    set xb1 0.96
    set xa1 1.44
    set xq 0.25
    set xm 2.05
    set x0 0.26
    set x1 0.84
    set x2 1.32
    set x3 1.775
    set u0 0.745
    set u1 1.20
    set u2 1.655
    set ci 0.54
    set ca2 1.02
    set cb2 1.50
    set cm 1.98
    set cq 0.32
    set cb1 0.80
    set ca1 1.48
    set cy0 [hadra::channel 0]
    set cy1 [hadra::channel 1]
    set ly0 [hadra::lane 0]
    set ly1 [hadra::lane 1]
    set yq 0.51
    set ym0 0.58
    set yn0 1.98
    set yn1 3.46
    set ym1 4.86

    # lower pull-down: Q | INV | GND | A2 | M | B2 | GND
    hadra::gate 0 n $xi $w(inv_n) nfetlvt
    hadra::gate 0 n $xa2 $w(oai_a2_n) nfetlvt
    hadra::gate 0 n $xb2 $w(oai_b2_n) nfetlvt
    lassign [hadra::slot 0 n $x0 $w(inv_n)] q1
    lassign [hadra::slot 0 n $x1 [expr {min($w(inv_n), $w(oai_a2_n))}]] l1 l2
    hadra::strap $x1 0 $l2
    hadra::slot 0 n $x2 [expr {min($w(oai_a2_n), $w(oai_b2_n))}]
    lassign [hadra::slot 0 n $x3 $w(oai_b2_n)] l1 l2
    hadra::strap $x3 0 $l2

    # lower pull-up: Q | INV | VPWR | A2 | T2 | B2 | QN
    hadra::gate 0 p $xi $w(inv_p) [hadra::fet_type p [hadra::flavour $sizes inv_p]]
    hadra::gate 0 p $xa2 $w(oai_a2_p) [hadra::fet_type p [hadra::flavour $sizes oai_a2_p]]
    hadra::gate 0 p $xb2 $w(oai_b2_p) [hadra::fet_type p [hadra::flavour $sizes oai_b2_p]]
    lassign [hadra::slot 0 p $x0 $w(inv_p)] l1 q3
    lassign [hadra::slot 0 p $x1 [expr {min($w(inv_p), $w(oai_a2_p))}]] l1 l2
    hadra::strap $x1 $l1 $h
    lassign [hadra::slot 0 p $x3 $w(oai_b2_p)] l1 l2
    hadra::strap $x3 [expr {min($l1, $yn0 - 0.085)}] $l2

    # Q through the lower channel
    #
    # The Q slots sit 0.34 um from the inverter gate and the strap runs
    # 0.06 um left of them, so that it keeps 0.17 um from the QN contact,
    # which the A2, B2 and M contacts leave no room to move right.
    hadra::li 0.115 $q1 0.285 $q3

    # lower channel contacts: QN, A2, B2 and M
    hadra::pcon $ci $cy0 $xi y
    hadra::pcon $ca2 $cy0 $xa2 y
    hadra::li $ca2 [expr {$ly0 - 0.085}] 1.235 [expr {$ly0 + 0.085}]
    hadra::pcon $cb2 $cy0 $xb2 y
    hadra::li $cb2 [expr {$ly0 - 0.085}] 1.695 [expr {$ly0 + 0.085}]
    hadra::pcon $cm $cy0 $xm y

    # QN from the pull-up over met1
    hadra::mcon $x3 $yn0
    hadra::mcon $ci $cy0
    hadra::m1 [expr {$ci - 0.115}] [expr {$yn0 - 0.115}] [expr {$x3 + 0.145}] [expr {$yn0 + 0.115}]
    hadra::m1 [expr {$ci - 0.115}] [expr {$cy0 - 0.115}] [expr {$ci + 0.115}] [expr {$yn0 + 0.115}]

    # M from the pull-down over met1
    hadra::mcon $x2 $ym0
    hadra::mcon $cm $cy0
    hadra::m1 [expr {$x2 - 0.145}] [expr {$ym0 - 0.115}] [expr {$cm + 0.115}] [expr {$ym0 + 0.115}]
    hadra::m1 [expr {$cm - 0.115}] [expr {$ym0 - 0.115}] [expr {$cm + 0.115}] [expr {$cy0 + 0.115}]

    # upper pull-up: QN | B1 | T1 | A1 | VPWR
    hadra::gate 1 p $xb1 $w(oai_b1_p) [hadra::fet_type p [hadra::flavour $sizes oai_b1_p]]
    hadra::gate 1 p $xa1 $w(oai_a1_p) [hadra::fet_type p [hadra::flavour $sizes oai_a1_p]]
    lassign [hadra::slot 1 p $u0 $w(oai_b1_p)] l1 l2
    hadra::strap $u0 $l1 [expr {max($l2, $yn1 + 0.085)}]
    lassign [hadra::slot 1 p $u2 $w(oai_a1_p)] l1 l2
    hadra::strap $u2 $h $l2

    # upper pull-down: M | B1 | QN | A1 | M
    hadra::gate 1 n $xb1 $w(oai_b1_n) nfetlvt
    hadra::gate 1 n $xa1 $w(oai_a1_n) nfetlvt
    hadra::slot 1 n $u0 $w(oai_b1_n)
    lassign [hadra::slot 1 n $u1 [expr {min($w(oai_b1_n), $w(oai_a1_n))}]] l1 l2
    lassign [hadra::slot 1 n $u2 $w(oai_a1_n)] m1

    # QN from the pull-down round the B1 gate to its contact
    #
    # The strap runs 0.06 um left of its slot through the channel, where
    # it has 0.17 um to the B1 and A1 contacts on either side.
    hadra::li 1.055 [expr {$yn1 - 0.085}] 1.225 $l2
    hadra::li [expr {$cq - 0.085}] [expr {$yn1 - 0.085}] 1.225 [expr {$yn1 + 0.085}]
    hadra::li [expr {$cq - 0.085}] [expr {$yn1 - 0.085}] [expr {$cq + 0.085}] $cy1
    hadra::pcon $cq $cy1 $xq y

    # M joined over the pull-down row and led right to its contact
    hadra::m1_wire $u0 $u2 $ym1
    hadra::li [expr {$u2 - 0.085}] $m1 [expr {$cm + 0.085}] [expr {$m1 + 0.17}]
    hadra::strap $cm $cy1 [expr {$m1 + 0.17}]
    hadra::pcon $cm $cy1 $xm y

    # upper channel contacts: B1 and A1
    hadra::pcon $cb1 $cy1 $xb1 y
    hadra::li 0.605 [expr {$ly1 - 0.085}] $cb1 [expr {$ly1 + 0.085}]
    hadra::pcon $ca1 $cy1 $xa1 y
    hadra::li $ca1 [expr {$ly1 - 0.085}] 1.695 [expr {$ly1 + 0.085}]

    # lower poly columns
    set bottom [lindex [hadra::span 0 n $w(inv_n)] 0]
    set ptop [lindex [hadra::span 0 p $w(inv_p)] 1]
    hadra::poly $xa2 [expr {$bottom - $endcap}] [expr {$ptop + $endcap}]
    hadra::poly $xb2 [expr {$bottom - $endcap}] [expr {$ptop + $endcap}]

    # QN line: inverter gate, a bend under VPWR, then up the left edge
    #
    # The bend frees the upper channel for the B1 and A1 contacts and the
    # QN strap between them. Its end keeps 0.21 um from the B1 column.
    hadra::poly $xi [expr {$bottom - $endcap}] [expr {$h + 0.075}]
    hadra::rect poly [expr {$xq - 0.075}] [expr {$h - 0.075}] [expr {$xi + 0.075}] [expr {$h + 0.075}]
    hadra::poly $xq [expr {$h - 0.075}] $cy1

    # M line between the channel contacts
    hadra::poly $xm $cy0 $cy1

    # upper poly columns
    set pbottom [lindex [hadra::span 1 p $w(oai_b1_p)] 0]
    set top [lindex [hadra::span 1 n $w(oai_b1_n)] 1]
    hadra::poly $xb1 [expr {$pbottom - $endcap}] [expr {$top + $endcap}]
    hadra::poly $xa1 [expr {$pbottom - $endcap}] [expr {$top + $endcap}]

    hadra::finish

    # pins on li1 track crossings
    hadra::pin A1 1.61 $ly1 input 1
    hadra::pin A2 1.15 $ly0 input 2
    hadra::pin B1 0.69 $ly1 input 3
    hadra::pin B2 1.61 $ly0 input 4
    hadra::pin Q 0.23 $yq output 5
}
