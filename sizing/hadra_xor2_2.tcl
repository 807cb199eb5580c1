# hadra_xor2_2 sizing settings
#
# Only the OAI21's A and B pull-ups form a stack two high. The NAND2 and
# the output inverter pull up through one device, so they keep pfet_01v8.
set loop {
    start {
        nand_a_n 0.46 nand_b_n 0.46 nand_a_p 0.55 nand_b_p 0.55
        oai_a_n 0.46 oai_b_n 0.46 oai_c_n 0.46
        oai_a_p 0.90 oai_b_p 0.90 oai_c_p 0.60
        inv_n 0.90 inv_p 1.80
    }
    patterns {
        all_pfet_01v8 {}
        lvt_oai21_stack {oai_a_p oai_b_p}
    }
    count 60
    short_count 14
    seed 1
    reference hadra_xor2_1
    core_s 14
}
