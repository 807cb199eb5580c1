# hadra_rq3_1 layout

# R part from the hadra_r3_1 generator
#
# That file defines cell_groups and draw_cell as well, which this one
# defines again below, so its groups are kept as r3_groups first.
if {[info commands r3_groups] eq ""} {
    source [file join [file dirname [info script]] .. hadra_r3_1 hadra_r3_1.tcl]
    rename cell_groups r3_groups
}

# Device groups, the R part's under hadra_r3_1's names
proc cell_groups {} {
    return [dict merge [r3_groups] [q_groups]]
}

# Device groups of the Q part, one finger a group
proc q_groups {} {
    return {
        oai_qtop_n {row n fingers 1} oai_qmid_n {row n fingers 1}
        oai_rflex_n {row n fingers 1} oai_qbot_n {row n fingers 1}
        oai_qtop_p {row p fingers 1} oai_qmid_p {row p fingers 1}
        oai_rflex_p {row p fingers 1} oai_qbot_p {row p fingers 1}
        inv_q_n {row n fingers 1} inv_q_p {row p fingers 1}
    }
}

# Draw the Q part five sites wide from x = dx
#
# QN = !(QTOP & QMID & (RFLEX | QBOT)) is an OAI211, and Q = !QN its
# output inverter. widths and kind map the ten groups of q_groups to a
# finger width and a Magic device type, as r3_part of hadra_r3_1 takes
# them. The caller opens the frame and calls hadra::finish. Returns the
# pins as {name x y class} lists.
#
# The lower half holds the inverter and the RFLEX, QBOT pair, the upper
# half QTOP and QMID. QN crosses the VPWR rail on the inverter's gate
# line, which bends to the left edge under the rail, and QB, the node
# between QMID and the pair, on a jumper at the right edge.
#
# Neighbouring gates sit 0.48 um apart, so that the diffusion of the
# wider finger stays 0.075 um from the poly of the narrower one.
proc q_part {widths kind dx} {
    foreach group [dict keys [q_groups]] {
        set w($group) [dict get $widths $group]
        set fet($group) [dict get $kind $group]
    }
    set h $::hadra::rules::half_h
    set endcap $::hadra::rules::poly_endcap

    # gate columns and slot centres
    set xi [expr {$dx + 0.60}]
    set xrf [expr {$dx + 1.08}]
    set xqb [expr {$dx + 1.56}]
    set xqt [expr {$dx + 0.96}]
    set xqm [expr {$dx + 1.44}]
    set xq [expr {$dx + 0.25}]
    set xj [expr {$dx + 2.05}]
    set x0 [expr {$dx + 0.26}]
    set x1 [expr {$dx + 0.84}]
    set x2 [expr {$dx + 1.32}]
    set x3 [expr {$dx + 1.775}]
    set u0 [expr {$dx + 0.745}]
    set u1 [expr {$dx + 1.20}]
    set u2 [expr {$dx + 1.655}]

    # poly contact centres
    #
    # The QN and QB contacts next to the edges sit no closer than 0.32 um
    # to them, which keeps their npc 0.135 um inside the part, half the
    # npc.2 spacing to a neighbour's.
    set ci [expr {$dx + 0.54}]
    set crf [expr {$dx + 1.02}]
    set cqb [expr {$dx + 1.50}]
    set cj [expr {$dx + 1.98}]
    set cq [expr {$dx + 0.32}]
    set cqt [expr {$dx + 0.80}]
    set cqm [expr {$dx + 1.48}]
    set cy0 [hadra::channel 0]
    set cy1 [hadra::channel 1]
    set ly0 [hadra::lane 0]
    set ly1 [hadra::lane 1]
    set yn0 1.98
    set yb0 0.58

    # lower pull-down: Q | INV | GND | RFLEX | QB | QBOT | GND
    hadra::gate 0 n $xi $w(inv_q_n) $fet(inv_q_n)
    hadra::gate 0 n $xrf $w(oai_rflex_n) $fet(oai_rflex_n)
    hadra::gate 0 n $xqb $w(oai_qbot_n) $fet(oai_qbot_n)
    lassign [hadra::slot 0 n $x0 $w(inv_q_n)] q1
    lassign [hadra::slot 0 n $x1 [expr {min($w(inv_q_n), $w(oai_rflex_n))}]] l1 l2
    hadra::strap $x1 0 $l2
    hadra::slot 0 n $x2 [expr {min($w(oai_rflex_n), $w(oai_qbot_n))}]
    lassign [hadra::slot 0 n $x3 $w(oai_qbot_n)] l1 l2
    hadra::strap $x3 0 $l2

    # lower pull-up: Q | INV | VPWR | RFLEX | QT | QBOT | QN
    hadra::gate 0 p $xi $w(inv_q_p) $fet(inv_q_p)
    hadra::gate 0 p $xrf $w(oai_rflex_p) $fet(oai_rflex_p)
    hadra::gate 0 p $xqb $w(oai_qbot_p) $fet(oai_qbot_p)
    lassign [hadra::slot 0 p $x0 $w(inv_q_p)] l1 q2
    lassign [hadra::slot 0 p $x1 [expr {min($w(inv_q_p), $w(oai_rflex_p))}]] l1 l2
    hadra::strap $x1 $l1 $h
    lassign [hadra::slot 0 p $x3 $w(oai_qbot_p)] l1 l2
    hadra::strap $x3 [expr {min($l1, $yn0 - 0.085)}] $l2

    # Q along the left edge
    hadra::li [expr {$dx + 0.115}] $q1 [expr {$dx + 0.285}] $q2

    # lower channel contacts, the inputs with li over their pin squares
    hadra::pcon $ci $cy0 $xi y
    hadra::pcon $crf $cy0 $xrf y
    hadra::li $crf [expr {$ly0 - 0.085}] [expr {$dx + 1.235}] [expr {$ly0 + 0.085}]
    hadra::pcon $cqb $cy0 $xqb y
    hadra::li $cqb [expr {$ly0 - 0.085}] [expr {$dx + 1.695}] [expr {$ly0 + 0.085}]
    hadra::pcon $cj $cy0 $xj y

    # QN from the pull-up to the inverter gate over met1
    hadra::mcon $x3 $yn0
    hadra::mcon $ci $cy0
    hadra::m1 [expr {$ci - 0.115}] [expr {$yn0 - 0.115}] [expr {$x3 + 0.145}] [expr {$yn0 + 0.115}]
    hadra::m1 [expr {$ci - 0.115}] [expr {$cy0 - 0.115}] [expr {$ci + 0.115}] [expr {$yn0 + 0.115}]

    # QB from the pull-down to the jumper over met1
    hadra::mcon $x2 $yb0
    hadra::mcon $cj $cy0
    hadra::m1 [expr {$x2 - 0.145}] [expr {$yb0 - 0.115}] [expr {$cj + 0.115}] [expr {$yb0 + 0.115}]
    hadra::m1 [expr {$cj - 0.115}] [expr {$yb0 - 0.115}] [expr {$cj + 0.115}] [expr {$cy0 + 0.115}]

    # upper pull-up: VPWR | QTOP | QN | QMID | VPWR
    hadra::gate 1 p $xqt $w(oai_qtop_p) $fet(oai_qtop_p)
    hadra::gate 1 p $xqm $w(oai_qmid_p) $fet(oai_qmid_p)
    lassign [hadra::slot 1 p $u0 $w(oai_qtop_p)] l1 l2
    hadra::strap $u0 $h $l2
    lassign [hadra::slot 1 p $u1 [expr {min($w(oai_qtop_p), $w(oai_qmid_p))}]] n1
    lassign [hadra::slot 1 p $u2 $w(oai_qmid_p)] l1 l2
    hadra::strap $u2 $h $l2

    # upper pull-down: QN | QTOP | QA | QMID | QB
    #
    # QA joins the two fingers in their shared diffusion and takes no
    # contact, which leaves its place free for the QN li.
    hadra::gate 1 n $xqt $w(oai_qtop_n) $fet(oai_qtop_n)
    hadra::gate 1 n $xqm $w(oai_qmid_n) $fet(oai_qmid_n)
    hadra::slot 1 n $u0 $w(oai_qtop_n)
    lassign [hadra::slot 1 n $u2 $w(oai_qmid_n)] b1

    # QN from both upper rows to the gate line at the left edge
    #
    # The pull-up's QN runs up 0.06 um left of its slot through the
    # channel, where it has 0.17 um to the QTOP and QMID contacts on
    # either side. It meets the pull-down's QN in li along the bottom of
    # the pull-down row, over the QTOP gate and the uncontacted QA.
    set sb [lindex [hadra::keep 1 n] 0]
    hadra::li [expr {$dx + 1.055}] $n1 [expr {$dx + 1.225}] [expr {$sb + 0.17}]
    hadra::li [expr {$cq - 0.085}] $sb [expr {$dx + 1.225}] [expr {$sb + 0.17}]
    hadra::strap $cq $cy1 [expr {$sb + 0.17}]
    hadra::pcon $cq $cy1 $xq y

    # QB from the pull-down led right to its contact
    hadra::li [expr {$u2 - 0.085}] $b1 [expr {$cj + 0.085}] [expr {$b1 + 0.17}]
    hadra::strap $cj $cy1 [expr {$b1 + 0.17}]
    hadra::pcon $cj $cy1 $xj y

    # upper channel contacts, the inputs with li over their pin squares
    hadra::pcon $cqt $cy1 $xqt y
    hadra::li [expr {$dx + 0.605}] [expr {$ly1 - 0.085}] $cqt [expr {$ly1 + 0.085}]
    hadra::pcon $cqm $cy1 $xqm y
    hadra::li $cqm [expr {$ly1 - 0.085}] [expr {$dx + 1.695}] [expr {$ly1 + 0.085}]

    # lower poly columns
    set bottom [lindex [hadra::span 0 n $w(inv_q_n)] 0]
    set ptop [lindex [hadra::span 0 p $w(inv_q_p)] 1]
    hadra::poly $xrf [expr {$bottom - $endcap}] [expr {$ptop + $endcap}]
    hadra::poly $xqb [expr {$bottom - $endcap}] [expr {$ptop + $endcap}]

    # QN line: inverter gate, a bend under VPWR, then up the left edge
    hadra::poly $xi [expr {$bottom - $endcap}] [expr {$h + 0.075}]
    hadra::rect poly [expr {$xq - 0.075}] [expr {$h - 0.075}] [expr {$xi + 0.075}] [expr {$h + 0.075}]
    hadra::poly $xq [expr {$h - 0.075}] $cy1

    # QB jumper between the channel contacts
    hadra::poly $xj $cy0 $cy1

    # upper poly columns
    set pbottom [lindex [hadra::span 1 p $w(oai_qtop_p)] 0]
    set top [lindex [hadra::span 1 n $w(oai_qtop_n)] 1]
    hadra::poly $xqt [expr {$pbottom - $endcap}] [expr {$top + $endcap}]
    hadra::poly $xqm [expr {$pbottom - $endcap}] [expr {$top + $endcap}]

    # pins on li1 track crossings
    return [list \
        [list Q [expr {$dx + 0.23}] 0.51 output] \
        [list QBOT [expr {$dx + 1.61}] $ly0 input] \
        [list QMID [expr {$dx + 1.61}] $ly1 input] \
        [list QTOP [expr {$dx + 0.69}] $ly1 input] \
        [list RFLEX [expr {$dx + 1.15}] $ly0 input]]
}

# Draw the cell from its width vector
#
# The R part takes the left five sites and the Q part the right five,
# each drawn as it would be alone.
proc draw_cell {sizes} {
    set w [dict create]
    set kind [dict create]
    set fingers [hadra::plan [cell_groups] $sizes]
    dict for {group info} [cell_groups] {
        dict set w $group [lindex [dict get $fingers $group] 0]
        dict set kind $group [hadra::fet_type [dict get $info row] [hadra::flavour $sizes $group]]
    }

    hadra::frame hadra_rq3_1 10 logic 11
    set pins [concat [r3_part $w $kind 0.0] [q_part $w $kind 2.30]]
    hadra::finish
    place_pins $pins
}
