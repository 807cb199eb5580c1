# hadra_xor2_1 width vector with nor_a_n under the 0.42 um model bin
set sizes {
    nor_a_n {w 0.41}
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
