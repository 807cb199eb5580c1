# hadra_xor2_2 width vector
# Written by sizing/loop.tcl from row 45 of runs/sizing/hadra_xor2_2.csv, the feasible
# candidate with the least J; do not edit.
set sizes {
    nand_a_n {w 0.46}
    nand_b_n {w 0.42}
    nand_a_p {w 0.57 flavour pfet_01v8}
    nand_b_p {w 0.60 flavour pfet_01v8}
    oai_a_n {w 0.46}
    oai_b_n {w 0.45}
    oai_c_n {w 0.47}
    oai_a_p {w 0.81 flavour pfet_01v8}
    oai_b_p {w 0.50 flavour pfet_01v8}
    oai_c_p {w 0.58 flavour pfet_01v8}
    inv_n {w 0.86}
    inv_p {w 1.44 flavour pfet_01v8}
}
set log_row 45
