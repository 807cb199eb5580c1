* char_buffer, two minimum inverters in a row
* Without diffusion areas it gives the 5.15 fJ rise and 0.43 fJ fall of
* finding 6 in the Design review of the hadra plan at a 5 ns slew.
.subckt char_buffer A VGND VNB VPB VPWR X
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 X mid VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
