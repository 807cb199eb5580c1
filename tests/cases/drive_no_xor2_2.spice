* hadra_xor2_1 alone, without hadra_xor2_2
.subckt hadra_xor2_1 A B VGND VNB VPB VPWR X
.ends
