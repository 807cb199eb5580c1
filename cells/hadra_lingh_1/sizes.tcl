# hadra_lingh_1 width vector
# Written by sizing/loop.tcl from row 59 of runs/sizing/hadra_lingh_1.csv, the feasible
# candidate with the least J; do not edit.
set sizes {
    aoi_a2_n {w 0.51}
    aoi_b2_n {w 0.46}
    aoi_a2_p {w 0.87 flavour pfet_01v8}
    aoi_b2_p {w 0.67 flavour pfet_01v8}
    aoi_a1_n {w 0.48}
    aoi_b1_n {w 0.46}
    aoi_a1_p {w 0.55 flavour pfet_01v8}
    aoi_b1_p {w 0.47 flavour pfet_01v8}
    inv_n {w 0.47}
    inv_p {w 0.43 flavour pfet_01v8}
}
set log_row 59
