# hadra_rq3_1 width vector
# Written by sizing/loop.tcl from row 11 of runs/sizing/hadra_rq3_1.csv, the feasible
# candidate with the least J; do not edit.
set sizes {
    aoi_rtop_n {w 0.42}
    aoi_rmid_n {w 0.42}
    aoi_rtop_p {w 0.90 flavour pfet_01v8}
    aoi_rmid_p {w 0.90 flavour pfet_01v8}
    aoi_qflex_n {w 0.50}
    aoi_rbot_n {w 0.50}
    aoi_qflex_p {w 0.55 flavour pfet_01v8}
    aoi_rbot_p {w 0.55 flavour pfet_01v8}
    inv_n {w 0.46}
    inv_p {w 0.65 flavour pfet_01v8}
    oai_qtop_n {w 0.50}
    oai_qmid_n {w 0.50}
    oai_rflex_n {w 0.48}
    oai_qbot_n {w 0.48}
    oai_qtop_p {w 0.50 flavour pfet_01v8}
    oai_qmid_p {w 0.50 flavour pfet_01v8}
    oai_rflex_p {w 0.80 flavour pfet_01v8}
    oai_qbot_p {w 0.80 flavour pfet_01v8}
    inv_q_n {w 0.46}
    inv_q_p {w 0.80 flavour pfet_01v8}
}
set log_row 11
