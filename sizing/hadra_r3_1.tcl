# hadra_r3_1 sizing settings
#
# The weakest state of the start is RN high with RTOP and RMID low and at
# most one of QFLEX and RBOT high, where a pull-up stack three high holds
# RN against the off RTOP and RMID lvt nfets. There the full-rail bench
# puts R of the start's CDL 0.012 V off its rail at fs and 100 C, so those
# nfets start at the bin and their pull-ups wide. RN low with QFLEX and
# RBOT high and RTOP and RMID low, where the off QFLEX and RBOT pull-ups
# leak against one path of two nfets, stays within 1 mV at ff, sf and fs.
# The lvt patterns take the whole AOI211 pull-up stack or its two series
# devices. The output inverter pulls up through one device and keeps
# pfet_01v8.
set loop {
    start {
        aoi_rtop_n 0.42 aoi_rmid_n 0.42 aoi_rtop_p 0.90 aoi_rmid_p 0.90
        aoi_qflex_n 0.50 aoi_rbot_n 0.50 aoi_qflex_p 0.55 aoi_rbot_p 0.55
        inv_n 0.46 inv_p 0.80
    }
    patterns {
        all_pfet_01v8 {}
        lvt_aoi211_stack {aoi_rtop_p aoi_rmid_p aoi_qflex_p aoi_rbot_p}
        lvt_aoi211_series {aoi_rtop_p aoi_rmid_p}
    }
    count 60
    short_count 14
    seed 1
    reference ""
    core_s 42
}
