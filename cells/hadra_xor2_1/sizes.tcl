# hadra_xor2_1 width vector
# Set from the device table until the sizing loop exists: nfet_01v8_lvt at the 0.42 um bin and pfet_01v8 at the 1.00 um finger limit, because each output pulls up through two pfets at 47 nA/um against nfets at 139 nA/um.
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
