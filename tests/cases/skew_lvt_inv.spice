* skew_lvt_inv, a pfet_01v8_lvt pull-up that fs leaks past a minimum nfet_01v8_lvt
.subckt skew_lvt_inv A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.35
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
.ends
