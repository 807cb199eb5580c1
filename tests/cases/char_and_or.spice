* char_and_or, X = A & B and Y = A | B
* A NAND2 and an inverter give X, a NOR2 and an inverter give Y, from
* minimum devices. With B high an edge of A moves X alone, and with B
* low it moves Y alone.
.subckt char_and_or A B VGND VNB VPB VPWR X Y
X0 nand A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 nand B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 nand A stack VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 stack B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 X nand VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 X nand VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X6 series A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 nor B series VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 nor A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X9 nor B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X10 Y nor VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X11 Y nor VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
