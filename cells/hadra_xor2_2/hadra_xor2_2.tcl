# hadra_xor2_2 layout

# Device groups and their finger counts
proc cell_groups {} {
    return {
        nand_a_n {row n fingers 1} nand_b_n {row n fingers 1}
        nand_a_p {row p fingers 1} nand_b_p {row p fingers 1}
        oai_a_n {row n fingers 1} oai_b_n {row n fingers 1} oai_c_n {row n fingers 1}
        oai_a_p {row p fingers 1} oai_b_p {row p fingers 1} oai_c_p {row p fingers 1}
        inv_n {row n fingers 2} inv_p {row p fingers 2}
    }
}

# Draw the cell from its width vector
#
# The lower half holds the NAND2 (N1 = !(A & B)) and the two-finger output
# inverter, the upper half the OAI21 (XN = !((A | B) & N1)). N1 climbs to
# the OAI21 on column C, and XN comes down to the inverter on columns D1
# and D2, which are joined by poly above the upper pfet row.
proc draw_cell {sizes} {
    dict for {group widths} [hadra::plan [cell_groups] $sizes] {
        set w($group) [lindex $widths 0]
        set w2($group) [lindex $widths end]
    }

    hadra::frame hadra_xor2_2 7
    set h $::hadra::rules::half_h
    set top $::hadra::rules::cell_h
    set endcap $::hadra::rules::poly_endcap

    # gate columns and slot centres
    set xa 0.62
    set xb 1.19
    set xc 1.69
    set xd1 2.18
    set xd2 2.61
    set x0 0.405
    set x1 0.905
    set x2 1.41
    set x2t 1.44
    set x3t 1.905
    set x3 1.965
    set x4 2.395
    set x5 2.825
    set cy0 [hadra::channel 0]
    set cy1 [hadra::channel 1]
    set ly0 [hadra::lane 0]
    set ly1 [hadra::lane 1]
    set ym1 1.98
    set ym2 4.86

    # NAND2 pull-down: GND | A | S | B | N1
    hadra::gate 0 n $xa $w(nand_a_n) nfetlvt
    hadra::gate 0 n $xb $w(nand_b_n) nfetlvt
    lassign [hadra::slot 0 n $x0 $w(nand_a_n)] l1 l2
    hadra::strap $x0 0 $l2
    lassign [hadra::slot 0 n $x2 $w(nand_b_n)] l1 l2
    hadra::strap $x2 $l1 [expr {$ly0 + 0.085}]

    # NAND2 pull-up: VPWR | A | N1 | B | VPWR
    hadra::gate 0 p $xa $w(nand_a_p) [hadra::fet_type p [hadra::flavour $sizes nand_a_p]]
    hadra::gate 0 p $xb $w(nand_b_p) [hadra::fet_type p [hadra::flavour $sizes nand_b_p]]
    lassign [hadra::slot 0 p $x0 $w(nand_a_p)] l1 l2
    hadra::strap $x0 $l1 $h
    lassign [hadra::slot 0 p $x1 [expr {min($w(nand_a_p), $w(nand_b_p))}]] l1 l2
    hadra::strap $x1 [expr {min($l1, $ym1 - 0.085)}] $l2
    lassign [hadra::slot 0 p $x2 $w(nand_b_p)] l1 l2
    hadra::strap $x2 $l1 $h

    # N1 to column C, and from the pull-up over met1
    #
    # The li spans the track and the contact pad below it, because a pad
    # left hanging under the track would open a 0.03 um notch beside the
    # N1 strap.
    hadra::li [expr {$x2 - 0.085}] [expr {min($ly0, $cy0) - 0.085}] \
        [expr {$xc + 0.085}] [expr {max($ly0, $cy0) + 0.085}]
    hadra::pcon $xc $cy0 $xc x
    hadra::mcon $xc $cy0
    hadra::mcon $x1 $ym1
    hadra::m1 [expr {$x1 - 0.145}] [expr {$ym1 - 0.115}] [expr {$xc + 0.115}] [expr {$ym1 + 0.115}]
    hadra::m1 [expr {$xc - 0.115}] [expr {$cy0 - 0.115}] [expr {$xc + 0.115}] [expr {$ym1 + 0.115}]

    # inverter pull-down: GND | D1 | X | D2 | GND
    hadra::gate 0 n $xd1 $w(inv_n) nfetlvt
    hadra::gate 0 n $xd2 $w2(inv_n) nfetlvt
    lassign [hadra::slot 0 n $x3 $w(inv_n)] l1 l2
    hadra::strap $x3 0 $l2
    lassign [hadra::slot 0 n $x4 [expr {min($w(inv_n), $w2(inv_n))}]] xn1 xn2
    lassign [hadra::slot 0 n $x5 $w2(inv_n)] l1 l2
    hadra::strap $x5 0 $l2

    # inverter pull-up: VPWR | D1 | X | D2 | VPWR
    set pd [hadra::fet_type p [hadra::flavour $sizes inv_p]]
    hadra::gate 0 p $xd1 $w(inv_p) $pd
    hadra::gate 0 p $xd2 $w2(inv_p) $pd
    lassign [hadra::slot 0 p $x3 $w(inv_p)] l1 l2
    hadra::strap $x3 $l1 $h
    lassign [hadra::slot 0 p $x4 [expr {min($w(inv_p), $w2(inv_p))}]] xp1 xp2
    lassign [hadra::slot 0 p $x5 $w2(inv_p)] l1 l2
    hadra::strap $x5 $l1 $h

    # X through the lower channel
    hadra::strap $x4 $xn1 $xp2
    hadra::li [expr {$x4 - 0.085}] [expr {$ly0 - 0.085}] 2.62 [expr {$ly0 + 0.085}]

    # OAI21 pull-up: VPWR | A | P1 | B | XN | C | VPWR
    hadra::gate 1 p $xa $w(oai_a_p) [hadra::fet_type p [hadra::flavour $sizes oai_a_p]]
    hadra::gate 1 p $xb $w(oai_b_p) [hadra::fet_type p [hadra::flavour $sizes oai_b_p]]
    hadra::gate 1 p $xc $w(oai_c_p) [hadra::fet_type p [hadra::flavour $sizes oai_c_p]]
    lassign [hadra::slot 1 p $x0 $w(oai_a_p)] l1 l2
    hadra::strap $x0 $h $l2
    lassign [hadra::slot 1 p $x2t [expr {min($w(oai_b_p), $w(oai_c_p))}]] l1 l2
    hadra::strap $x2t $l1 [expr {$ly1 + 0.085}]
    lassign [hadra::slot 1 p $x3t $w(oai_c_p)] l1 l2
    hadra::strap $x3t $h $l2

    # OAI21 pull-down: M | A | XN | B | M | C | GND
    hadra::gate 1 n $xa $w(oai_a_n) nfetlvt
    hadra::gate 1 n $xb $w(oai_b_n) nfetlvt
    hadra::gate 1 n $xc $w(oai_c_n) nfetlvt
    lassign [hadra::slot 1 n $x0 $w(oai_a_n)] l1 l2
    hadra::strap $x0 [expr {min($l1, $ym2 - 0.085)}] $l2
    lassign [hadra::slot 1 n $x1 [expr {min($w(oai_a_n), $w(oai_b_n))}]] l1 l2
    hadra::strap $x1 [expr {$ly1 - 0.085}] $l2
    lassign [hadra::slot 1 n $x2t [expr {min($w(oai_b_n), $w(oai_c_n))}]] l1 l2
    hadra::strap $x2t [expr {min($l1, $ym2 - 0.085)}] $l2
    lassign [hadra::slot 1 n $x3t $w(oai_c_n)] l1 l2
    hadra::strap $x3t $l1 $top

    # M joined over the pull-down row
    hadra::m1_wire $x0 $x2t $ym2

    # XN across the upper channel to the inverter columns
    hadra::li [expr {$x1 - 0.085}] [expr {$ly1 - 0.085}] [expr {$x4 + 0.165}] [expr {$ly1 + 0.085}]
    hadra::pcon $x4 $cy1 $xd1 x
    hadra::rect poly [expr {$xd1 - 0.075}] [expr {$cy1 - 0.165}] [expr {$xd2 + 0.075}] [expr {$cy1 + 0.165}]

    # poly columns
    set bottom_a [lindex [hadra::span 0 n $w(nand_a_n)] 0]
    set bottom_b [lindex [hadra::span 0 n $w(nand_b_n)] 0]
    set bottom_d [lindex [hadra::span 0 n $w(inv_n)] 0]
    set top_a [lindex [hadra::span 1 n $w(oai_a_n)] 1]
    set top_b [lindex [hadra::span 1 n $w(oai_b_n)] 1]
    set top_c [lindex [hadra::span 1 n $w(oai_c_n)] 1]
    hadra::poly $xa [expr {$bottom_a - $endcap}] [expr {$top_a + $endcap}]
    hadra::poly $xb [expr {$bottom_b - $endcap}] [expr {$top_b + $endcap}]
    hadra::poly $xc $cy0 [expr {$top_c + $endcap}]
    hadra::poly $xd1 [expr {$bottom_d - $endcap}] $cy1
    hadra::poly $xd2 [expr {$bottom_d - $endcap}] $cy1

    # input contacts, each led left along its channel. A sits in the upper
    # channel because N1 takes the lower one from x = 1.325, which leaves B
    # no room for a pin square on the track at x = 1.15.
    hadra::pcon 0.565 $cy1 $xa y
    hadra::li 0.145 [expr {$ly1 - 0.085}] [expr {$x1 - 0.085 - $::hadra::rules::li_space}] \
        [expr {$ly1 + 0.085}]
    hadra::pcon 1.07 $cy0 $xb y
    hadra::li 0.145 [expr {$ly0 - 0.085}] 1.155 [expr {$ly0 + 0.085}]

    hadra::finish

    # pins on li1 track crossings
    hadra::pin A 0.23 $ly1 input 1
    hadra::pin B 0.69 $ly0 input 2
    hadra::pin X 2.53 $ly0 output 7
}
