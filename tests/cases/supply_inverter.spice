* Minimum inverter with the ports of a hadra cell
.subckt supply_inverter A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
