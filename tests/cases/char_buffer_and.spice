* char_buffer_and, X = A and Y = A & B
* An inverter of A drives the output inverter of X and the NOR2 of Y,
* from minimum devices. With B low an edge of A moves X alone, and with
* B high it moves both outputs.
.subckt char_buffer_and A B VGND VNB VPB VPWR X Y
X0 abar A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 abar A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 bbar B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 bbar B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 X abar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 X abar VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X6 series abar VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 Y bbar series VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 Y abar VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X9 Y bbar VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
