# hadra_xor2_1 sizing settings
#
# The start keeps A = B = 1 on its rail at fs and 100 C, where the two off
# pull-ups of the AOI21's A and B leak against its A-B nfet stack, so its
# parallel pfets are narrower and the stack wider than the first vector's.
# Every pull-up sits in a stack two high, so each stack may take
# pfet_01v8_lvt.
set loop {
    start {
        nor_a_n 0.46 nor_b_n 0.46 nor_a_p 0.80 nor_b_p 0.80
        aoi_a_n 0.48 aoi_b_n 0.48 aoi_c_n 0.46
        aoi_a_p 0.60 aoi_b_p 0.60 aoi_c_p 0.80
    }
    patterns {
        all_pfet_01v8 {}
        lvt_nor2_stack {nor_a_p nor_b_p}
        lvt_aoi21_stack {aoi_a_p aoi_b_p aoi_c_p}
    }
    count 60
    short_count 14
    seed 1
    reference ""
    core_s 10
}
