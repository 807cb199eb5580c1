* char_pair, X = A and Y = A
* One minimum inverter drives two, one for each output, so the first
* stage's energy belongs to both outputs at once.
.subckt char_pair A VGND VNB VPB VPWR X Y
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X4 Y mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 Y mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
