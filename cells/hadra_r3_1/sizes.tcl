# hadra_r3_1 width vector
# Written by sizing/loop.tcl from row 48 of runs/sizing/hadra_r3_1.csv, the feasible
# candidate with the least J; do not edit.
set sizes {
    aoi_rtop_n {w 0.42}
    aoi_rmid_n {w 0.42}
    aoi_rtop_p {w 0.95 flavour pfet_01v8}
    aoi_rmid_p {w 0.91 flavour pfet_01v8}
    aoi_qflex_n {w 0.48}
    aoi_rbot_n {w 0.50}
    aoi_qflex_p {w 0.47 flavour pfet_01v8}
    aoi_rbot_p {w 0.58 flavour pfet_01v8}
    inv_n {w 0.44}
    inv_p {w 0.42 flavour pfet_01v8}
}
set log_row 48
