# hadra_hypq_1 sizing settings
#
# The start keeps QN low at fs and 100 C with one input of each pair high,
# where an off pull-up in each stack leaks against a single path of two
# nfets, so the pull-ups start narrow. Both OAI22 pull-up stacks are two
# high, so their devices may take pfet_01v8_lvt; the output inverter pulls
# up through one device and keeps pfet_01v8.
set loop {
    start {
        oai_a2_n 0.48 oai_b2_n 0.48 oai_a1_n 0.48 oai_b1_n 0.48
        oai_a2_p 0.55 oai_b2_p 0.55 oai_a1_p 0.55 oai_b1_p 0.55
        inv_n 0.46 inv_p 0.80
    }
    patterns {
        all_pfet_01v8 {}
        lvt_oai22_stacks {oai_a2_p oai_b2_p oai_a1_p oai_b1_p}
        lvt_oai22_a2_b2_stack {oai_a2_p oai_b2_p}
    }
    count 60
    short_count 14
    seed 1
    reference ""
    core_s 42
}
