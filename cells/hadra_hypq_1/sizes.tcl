# hadra_hypq_1 width vector
# Written by sizing/loop.tcl from row 58 of runs/sizing/hadra_hypq_1.csv, the feasible
# candidate with the least J; do not edit.
set sizes {
    oai_a2_n {w 0.47}
    oai_b2_n {w 0.49}
    oai_a1_n {w 0.47}
    oai_b1_n {w 0.47}
    oai_a2_p {w 0.74 flavour pfet_01v8}
    oai_b2_p {w 0.66 flavour pfet_01v8}
    oai_a1_p {w 0.56 flavour pfet_01v8}
    oai_b1_p {w 0.55 flavour pfet_01v8}
    inv_n {w 0.43}
    inv_p {w 0.44 flavour pfet_01v8}
}
set log_row 58
