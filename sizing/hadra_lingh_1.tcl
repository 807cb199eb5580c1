# hadra_lingh_1 sizing settings
#
# The start keeps HN low at fs and 100 C with A2 = B2 = 1 and A1 = B1 = 0,
# where the two off A2 and B2 pull-ups leak against one two-high nfet
# stack, so those pull-ups start narrow. The AOI22's pull-up is a stack
# two high (A2 | B2 over A1 | B1), so its devices may take pfet_01v8_lvt;
# the output inverter pulls up through one device and keeps pfet_01v8.
set loop {
    start {
        aoi_a2_n 0.48 aoi_b2_n 0.48 aoi_a1_n 0.48 aoi_b1_n 0.48
        aoi_a2_p 0.50 aoi_b2_p 0.50 aoi_a1_p 0.70 aoi_b1_p 0.70
        inv_n 0.46 inv_p 0.80
    }
    patterns {
        all_pfet_01v8 {}
        lvt_aoi22_stack {aoi_a2_p aoi_b2_p aoi_a1_p aoi_b1_p}
        lvt_aoi22_upper {aoi_a2_p aoi_b2_p}
    }
    count 60
    short_count 14
    seed 1
    reference ""
    core_s 42
}
