# hadra_rq3_1 width vector
# The loop's start, set by hand until sizing/loop.tcl writes its best row here.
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
    inv_p {w 0.80 flavour pfet_01v8}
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
