# hadra_xor2_2 width vector
# Set from the device table until the sizing loop exists: nfet_01v8_lvt at the 0.42 um bin, the OAI21 pfet stack at the 1.00 um finger limit, and an output inverter of two 0.42 um nfet and two 1.00 um pfet fingers, at least twice the pull-up and pull-down of the hadra_xor2_1 output stage.
set sizes {
    nand_a_n {w 0.42}
    nand_b_n {w 0.42}
    nand_a_p {w 0.55 flavour pfet_01v8}
    nand_b_p {w 0.55 flavour pfet_01v8}
    oai_a_n {w 0.42}
    oai_b_n {w 0.42}
    oai_c_n {w 0.42}
    oai_a_p {w 1.00 flavour pfet_01v8}
    oai_b_p {w 1.00 flavour pfet_01v8}
    oai_c_p {w 0.60 flavour pfet_01v8}
    inv_n {w 0.84}
    inv_p {w 2.00 flavour pfet_01v8}
}
