* a kit-style AND-OR cell whose pins pair A1 with A2 and B1 with B2

.subckt kit_ao22_1 A1 A2 B1 B2 VGND VNB VPB VPWR X
X0 X A1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt kit_ao22_sleep A1 A2 B1 B2 SLEEP VGND VNB VPB VPWR X
X0 X A1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
