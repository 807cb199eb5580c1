# SKY130 rule values for the painter

namespace eval hadra::rules {
    # cell frame
    variable site_w        0.46
    variable cell_h        5.44
    variable half_h        2.72
    variable rail_m1_half  0.24
    variable rail_li_half  0.085
    variable rail_mcon_x0  0.23

    # wells and implants, after the kit's sky130_fd_sc_hd frame; the
    # implant edges sit on the 0.01 um grid that mask hints take
    variable nwell_y0      1.305
    variable nwell_ext     0.19
    variable nsdm_out      0.19
    variable nsdm_in       1.01
    variable psdm_in       1.36

    # A tap's implant edges stay 0.385 um from the kit frame's nsdm top
    # (1.015) and psdm bottom (1.355), since a kit fill or tap cell beside
    # it sets those edges a corner's distance away (nsdm.1, psdm.1, 0.38 um)
    variable tap_psdm_top  0.97
    variable tap_nsdm_in   1.40

    # device rows, measured from the rail that each row sits next to. The
    # nfets start 0.37 um from VGND so that their lvtn, 0.18 um round each
    # gate, stops 0.19 um inside the top and bottom edges and keeps the
    # 0.38 um lvtn spacing to the cell above or below in any offset.
    variable ndiff_rail    0.37
    variable pdiff_rail    0.235

    # model bin and single-finger limits
    variable finger_min    0.42
    variable nfet_max      0.515
    variable pfet_max      1.00
    variable gate_l        0.15

    # difftap
    variable diff_space    0.27
    variable diff_edge     0.135

    # poly
    variable poly_w        0.15
    variable poly_space    0.21
    variable poly_diff     0.075
    variable poly_overhang 0.25
    variable poly_endcap   0.13

    # licon
    variable licon         0.17
    variable licon_space   0.17
    variable licon_gate    0.055
    variable diff_licon    0.04
    variable diff_licon_1d 0.06
    variable poly_licon    0.05
    variable poly_licon_1d 0.08
    variable pc_diff       0.19

    # li
    variable li_w          0.17
    variable li_space      0.17
    variable li_licon_1d   0.08
    variable li_area       0.0561

    # li1 routing tracks and the pin square centred on a crossing
    variable track_x0      0.23
    variable track_x_pitch 0.46
    variable track_y0      0.17
    variable track_y_pitch 0.34
    variable track_square  0.17

    # mcon and met1
    variable mcon          0.17
    variable m1_mcon       0.03
    variable m1_mcon_1d    0.06
    variable m1_w          0.14
    variable m1_space      0.14

    # lvtn round each lvt gate, kept inside the left and right edges far
    # enough (lvtn.9, 0.38 um) from the hvtp that a kit tap or fill cell
    # beside the cell draws from 1.25 um above its VGND rail
    variable lvtn_grow     0.18
    variable lvtn_edge     0.34
    variable lvtn_end      0.19
}
