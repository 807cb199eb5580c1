* char_inverter, one minimum inverter
* Its diffusion areas give the 0.54 fA of finding 7 in the Design review
* of the hadra plan at gmin 1e-15 S with the input low.
.subckt char_inverter A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
.ends
