# hadra_xor2_1 layout

# Device groups and their finger counts, one finger a group
proc cell_groups {} {
    return {
        nor_a_n {row n fingers 1} nor_b_n {row n fingers 1}
        nor_a_p {row p fingers 1} nor_b_p {row p fingers 1}
        aoi_a_n {row n fingers 1} aoi_b_n {row n fingers 1} aoi_c_n {row n fingers 1}
        aoi_a_p {row p fingers 1} aoi_b_p {row p fingers 1} aoi_c_p {row p fingers 1}
    }
}

# Draw the cell from its width vector
#
# The lower half holds the NOR2 (T = !(A | B)) and the upper half the
# AOI21 (X = !(A & B | T)). A and B run as poly columns through both
# halves; T climbs to the AOI21 on a third column that passes the lower
# pfet row as a gap.
proc draw_cell {sizes} {
    dict for {group widths} [hadra::plan [cell_groups] $sizes] {
        set w($group) [lindex $widths 0]
    }

    hadra::frame hadra_xor2_1 5

    # gate columns and slot centres
    set xa 0.66
    set xb 1.15
    set xc 1.70
    set x0 0.445
    set x1 0.905
    set x2 1.38
    set x2t 1.425
    set x3 1.915
    set cy0 [hadra::channel 0]
    set cy1 [hadra::channel 1]
    set ly0 [hadra::lane 0]
    set ly1 [hadra::lane 1]
    set endcap $::hadra::rules::poly_endcap

    # NOR2 pull-down: GND | A | T | B | GND
    hadra::gate 0 n $xa $w(nor_a_n) nfetlvt
    hadra::gate 0 n $xb $w(nor_b_n) nfetlvt
    lassign [hadra::slot 0 n $x0 $w(nor_a_n)] l1 l2
    hadra::strap $x0 0 $l2
    lassign [hadra::slot 0 n $x1 [expr {min($w(nor_a_n), $w(nor_b_n))}]] t1 t2
    lassign [hadra::slot 0 n $x2 $w(nor_b_n)] l1 l2
    hadra::strap $x2 0 $l2

    # NOR2 pull-up: VPWR | A | U | B | T
    set pa [hadra::fet_type p [hadra::flavour $sizes nor_a_p]]
    set pb [hadra::fet_type p [hadra::flavour $sizes nor_b_p]]
    hadra::gate 0 p $xa $w(nor_a_p) $pa
    hadra::gate 0 p $xb $w(nor_b_p) $pb
    lassign [hadra::slot 0 p $x0 $w(nor_a_p)] l1 l2
    hadra::strap $x0 $l1 $::hadra::rules::half_h
    lassign [hadra::slot 0 p $x2 $w(nor_b_p)] u1 u2

    # T from both rows to the column that carries it up
    hadra::strap $x1 $t1 [expr {$ly0 + 0.085}]
    hadra::strap $x2 [expr {$ly0 - 0.085}] $u2
    hadra::li [expr {$x1 - 0.085}] [expr {$ly0 - 0.085}] [expr {$xc + 0.085}] [expr {$ly0 + 0.085}]
    hadra::pcon $xc $cy0 $xc x

    # AOI21 pull-up: R | A | VPWR | B | R | C | X
    set qa [hadra::fet_type p [hadra::flavour $sizes aoi_a_p]]
    set qb [hadra::fet_type p [hadra::flavour $sizes aoi_b_p]]
    set qc [hadra::fet_type p [hadra::flavour $sizes aoi_c_p]]
    hadra::gate 1 p $xa $w(aoi_a_p) $qa
    hadra::gate 1 p $xb $w(aoi_b_p) $qb
    hadra::gate 1 p $xc $w(aoi_c_p) $qc
    set yr 3.46
    lassign [hadra::slot 1 p $x0 $w(aoi_a_p)] l1 l2
    hadra::strap $x0 $l1 [expr {max($l2, $yr + 0.085)}]
    lassign [hadra::slot 1 p $x1 [expr {min($w(aoi_a_p), $w(aoi_b_p))}]] l1 l2
    hadra::strap $x1 $::hadra::rules::half_h $l2
    lassign [hadra::slot 1 p $x2t [expr {min($w(aoi_b_p), $w(aoi_c_p))}]] l1 l2
    hadra::strap $x2t $l1 [expr {max($l2, $yr + 0.085)}]
    lassign [hadra::slot 1 p $x3 $w(aoi_c_p)] x_p1 x_p2

    # R joined over the pull-up row
    hadra::m1_wire $x0 $x2t $yr

    # AOI21 pull-down: GND | A | Q | B | X | C | GND
    hadra::gate 1 n $xa $w(aoi_a_n) nfetlvt
    hadra::gate 1 n $xb $w(aoi_b_n) nfetlvt
    hadra::gate 1 n $xc $w(aoi_c_n) nfetlvt
    lassign [hadra::slot 1 n $x0 $w(aoi_a_n)] l1 l2
    hadra::strap $x0 $l1 $::hadra::rules::cell_h
    lassign [hadra::slot 1 n $x2t [expr {min($w(aoi_b_n), $w(aoi_c_n))}]] x_n1 x_n2
    lassign [hadra::slot 1 n $x3 $w(aoi_c_n)] l1 l2
    hadra::strap $x3 $l1 $::hadra::rules::cell_h

    # X across the upper channel
    hadra::strap $x2t [expr {$ly1 - 0.085}] $x_n2
    hadra::strap $x3 $x_p1 [expr {$ly1 + 0.085}]
    hadra::li [expr {$x2t - 0.085}] [expr {$ly1 - 0.085}] [expr {$x3 + 0.085}] [expr {$ly1 + 0.085}]

    # poly columns
    lassign [hadra::span 0 n $w(nor_a_n)] bottom_a
    lassign [hadra::span 0 n $w(nor_b_n)] bottom_b
    set top_a [lindex [hadra::span 1 n $w(aoi_a_n)] 1]
    set top_b [lindex [hadra::span 1 n $w(aoi_b_n)] 1]
    set top_c [lindex [hadra::span 1 n $w(aoi_c_n)] 1]
    hadra::poly $xa [expr {$bottom_a - $endcap}] [expr {$top_a + $endcap}]
    hadra::poly $xb [expr {$bottom_b - $endcap}] [expr {$top_b + $endcap}]
    hadra::poly $xc $cy0 [expr {$top_c + $endcap}]

    # input contacts: A below, B above, each led left along its channel
    hadra::pcon 0.565 $cy0 $xa y
    hadra::li 0.145 [expr {$ly0 - 0.085}] 0.65 [expr {$ly0 + 0.085}]
    hadra::pcon 1.085 $cy1 $xb y
    hadra::li 0.145 [expr {$ly1 - 0.085}] 1.17 [expr {$ly1 + 0.085}]

    hadra::finish

    # pins on li1 track crossings
    hadra::pin A 0.23 $ly0 input 1
    hadra::pin B 0.69 $ly1 input 2
    hadra::pin X 1.61 $ly1 output 7
}
