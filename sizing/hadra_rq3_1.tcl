# hadra_rq3_1 sizing settings
#
# The R part starts as hadra_r3_1's. In the Q part the start keeps QN low
# at fs and 100 C with QTOP = QMID = 1 and one of RFLEX and QBOT at 1,
# where the off QTOP and QMID pull-ups leak against one path of three
# nfets, so those pull-ups start narrow and the stack wide. It keeps QN
# high with RFLEX = QBOT = 0, where the RFLEX, QBOT pull-up stack two high
# holds QN against the off RFLEX and QBOT nfets, so that stack starts
# wide. The lvt patterns take the AOI211's pull-up stack three high or the
# OAI211's RFLEX, QBOT stack; both output inverters pull up through one
# device and keep pfet_01v8.
set loop {
    start {
        aoi_rtop_n 0.42 aoi_rmid_n 0.42 aoi_rtop_p 0.90 aoi_rmid_p 0.90
        aoi_qflex_n 0.50 aoi_rbot_n 0.50 aoi_qflex_p 0.55 aoi_rbot_p 0.55
        inv_n 0.46 inv_p 0.80
        oai_qtop_n 0.50 oai_qmid_n 0.50 oai_rflex_n 0.48 oai_qbot_n 0.48
        oai_qtop_p 0.50 oai_qmid_p 0.50 oai_rflex_p 0.80 oai_qbot_p 0.80
        inv_q_n 0.46 inv_q_p 0.80
    }
    patterns {
        all_pfet_01v8 {}
        lvt_aoi211_stack {aoi_rtop_p aoi_rmid_p aoi_qflex_p aoi_rbot_p}
        lvt_oai211_stack {oai_rflex_p oai_qbot_p}
    }
    count 40
    short_count 22
    seed 1
    reference ""
    core_s 100
}
