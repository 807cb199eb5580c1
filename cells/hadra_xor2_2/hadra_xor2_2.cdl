* hadra_xor2_2 schematic
* X = A ^ B as a NAND2 into an OAI21 (XNOR) and an output inverter.
* Only the w= values follow sizes.tcl.

.SUBCKT hadra_xor2_2 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O

* NAND2: N1 = !(A & B)
Xnand_a_n S A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xnand_b_n N1 B S VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnand_a_p N1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.57 l=0.15
Xnand_b_p N1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.60 l=0.15

* OAI21: XN = !((A | B) & N1)
Xoai_a_n XN A M VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xoai_b_n XN B M VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
Xoai_c_n M N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
Xoai_a_p P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.81 l=0.15
Xoai_b_p XN B P1 VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
Xoai_c_p XN N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15

* output inverter, two fingers a group
Xinv_n X XN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.86 l=0.15
Xinv_p X XN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.44 l=0.15

.ENDS hadra_xor2_2
