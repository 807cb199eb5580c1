* kit-style AND-OR and OR-AND cells with the kit's a211o and o211a pin names

.subckt kit_a211o_1 A1 A2 B1 C1 VGND VNB VPB VPWR X
X0 X A1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt kit_o211a_1 A1 A2 B1 C1 VGND VNB VPB VPWR X
X0 X A1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
