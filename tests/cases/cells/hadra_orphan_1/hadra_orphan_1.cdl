* Schematic with a device but no width vector beside it

.SUBCKT hadra_orphan_1 A VGND VNB Y
Xinv_n Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ENDS hadra_orphan_1
