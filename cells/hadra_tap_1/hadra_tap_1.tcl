# hadra_tap_1 layout

# Device groups, none in a tap
proc cell_groups {} {
    return {}
}

# Draw the cell from its width vector
#
# A double-height well tap: p-taps tie the substrate to VGND at both outer
# rails and one n-tap under the middle rail ties the n-well to VPWR.
proc draw_cell {sizes} {
    hadra::plan [cell_groups] $sizes
    hadra::frame hadra_tap_1 1 tap
    set h $::hadra::rules::half_h
    set top $::hadra::rules::cell_h

    # p-taps next to VGND
    hadra::rect psd 0.145 0.315 0.315 0.83
    hadra::rect psc 0.145 0.435 0.315 0.605
    hadra::li 0.145 0.0 0.315 0.685
    hadra::rect psd 0.145 [expr {$top - 0.83}] 0.315 [expr {$top - 0.315}]
    hadra::rect psc 0.145 [expr {$top - 0.605}] 0.315 [expr {$top - 0.435}]
    hadra::li 0.145 [expr {$top - 0.685}] 0.315 $top

    # n-tap under VPWR
    hadra::rect nsd 0.145 [expr {$h - 0.69}] 0.315 [expr {$h + 0.69}]
    foreach y [list [expr {$h - 0.485}] $h [expr {$h + 0.485}]] {
        hadra::rect nsc 0.145 [expr {$y - 0.085}] 0.315 [expr {$y + 0.085}]
    }
    hadra::li 0.145 [expr {$h - 0.65}] 0.315 [expr {$h + 0.65}]

    # implants, kept 0.19 um inside the outer edges as the kit's taps keep them
    set ptop $::hadra::rules::tap_psdm_top
    set nin $::hadra::rules::tap_nsdm_in
    property MASKHINTS_PSDM [hadra::units_list [list \
        0 0.19 0.46 $ptop 0 [expr {$top - $ptop}] 0.46 [expr {$top - 0.19}]]]
    property MASKHINTS_NSDM [hadra::units_list [list 0 $nin 0.46 [expr {$top - $nin}]]]

    hadra::finish
}
