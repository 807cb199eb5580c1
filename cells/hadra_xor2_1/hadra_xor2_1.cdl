* hadra_xor2_1 schematic
* X = A ^ B as a NOR2 into an AOI21. Only the w= values follow sizes.tcl.

.SUBCKT hadra_xor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O

* NOR2: T = !(A | B)
Xnor_a_n T A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
Xnor_b_n T B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
Xnor_a_p U A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
Xnor_b_p T B U VPB sky130_fd_pr__pfet_01v8 w=0.62 l=0.15

* AOI21: X = !(A & B | T)
Xaoi_a_n Q A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15
Xaoi_b_n X B Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xaoi_c_n X T VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xaoi_a_p R A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15
Xaoi_b_p R B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
Xaoi_c_p X T R VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

.ENDS hadra_xor2_1
