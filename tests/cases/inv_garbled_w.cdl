* Inverter schematic with a garbled nfet width

.SUBCKT inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
Xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.4.2 l=0.15
Xinv_p Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ENDS inv
