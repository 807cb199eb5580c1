* hadra_hypq_1 schematic
* Q = (A2 | B2) & (A1 | B1) as an OAI22 into an output inverter. Only the
* w= values follow sizes.tcl.

.SUBCKT hadra_hypq_1 A1 A2 B1 B2 Q VGND VNB VPB VPWR
*.PININFO A1:I A2:I B1:I B2:I Q:O VGND:I VNB:I VPB:I VPWR:I

* OAI22: QN = !((A2 | B2) & (A1 | B1))
Xoai_a2_n M A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
Xoai_b2_n M B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.49 l=0.15
Xoai_a1_n QN A1 M VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
Xoai_b1_n QN B1 M VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
Xoai_a2_p T2 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.74 l=0.15
Xoai_b2_p QN B2 T2 VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
Xoai_a1_p T1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.56 l=0.15
Xoai_b1_p QN B1 T1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* output inverter
Xinv_n Q QN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15
Xinv_p Q QN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.44 l=0.15

.ENDS hadra_hypq_1
