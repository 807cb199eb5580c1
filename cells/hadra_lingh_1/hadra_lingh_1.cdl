* hadra_lingh_1 schematic
* H = A2 & B2 | A1 & B1 as an AOI22 into an output inverter. Only the w=
* values follow sizes.tcl.

.SUBCKT hadra_lingh_1 A1 A2 B1 B2 H VGND VNB VPB VPWR
*.PININFO A1:I A2:I B1:I B2:I H:O VGND:I VNB:I VPB:I VPWR:I

* AOI22: HN = !(A2 & B2 | A1 & B1)
Xaoi_a2_n S2 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15
Xaoi_b2_n HN B2 S2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xaoi_a1_n S1 A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15
Xaoi_b1_n HN B1 S1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xaoi_a2_p P A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.87 l=0.15
Xaoi_b2_p P B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.67 l=0.15
Xaoi_a1_p HN A1 P VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
Xaoi_b1_p HN B1 P VPB sky130_fd_pr__pfet_01v8 w=0.47 l=0.15

* output inverter
Xinv_n H HN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.47 l=0.15
Xinv_p H HN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.43 l=0.15

.ENDS hadra_lingh_1
