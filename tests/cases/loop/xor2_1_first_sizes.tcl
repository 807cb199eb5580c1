# hadra_xor2_1 first width vector
# The vector that hadra_xor2_1 had before the sizing loop: nfet_01v8_lvt at
# the 0.42 um bin and every pfet_01v8 at its 1.00 um finger limit.
set sizes {
    nor_a_n {w 0.42}
    nor_b_n {w 0.42}
    nor_a_p {w 1.00 flavour pfet_01v8}
    nor_b_p {w 1.00 flavour pfet_01v8}
    aoi_a_n {w 0.42}
    aoi_b_n {w 0.42}
    aoi_c_n {w 0.42}
    aoi_a_p {w 1.00 flavour pfet_01v8}
    aoi_b_p {w 1.00 flavour pfet_01v8}
    aoi_c_p {w 1.00 flavour pfet_01v8}
}
