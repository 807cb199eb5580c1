# hadra_xor2_1 width vector
# Written by sizing/loop.tcl from row 46 of runs/sizing/hadra_xor2_1.csv, the feasible
# candidate with the least J; do not edit.
set sizes {
    nor_a_n {w 0.44}
    nor_b_n {w 0.45}
    nor_a_p {w 0.67 flavour pfet_01v8}
    nor_b_p {w 0.62 flavour pfet_01v8}
    aoi_a_n {w 0.49}
    aoi_b_n {w 0.46}
    aoi_c_n {w 0.46}
    aoi_a_p {w 0.60 flavour pfet_01v8}
    aoi_b_p {w 0.57 flavour pfet_01v8}
    aoi_c_p {w 0.65 flavour pfet_01v8}
}
set log_row 46
