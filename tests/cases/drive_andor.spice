* AND-OR of two pairs, H = A2 & B2 | A1 & B1, as an AOI22 and an inverter
.subckt drive_andor A1 A2 B1 B2 VGND VNB VPB VPWR H
xp1 p A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp2 p B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp3 n A1 p VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xp4 n B1 p VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn1 n A2 s2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn2 s2 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn3 n A1 s1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xn4 s1 B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp5 H n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn5 H n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
