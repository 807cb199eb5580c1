* hadra_r3_1 schematic
* R = RTOP | RMID | QFLEX & RBOT as an AOI211 into an output inverter.
* The pull-up stack runs VPWR, RTOP, RMID, then QFLEX beside RBOT to RN,
* and QFLEX sits over RBOT in the pull-down. Only the w= values follow
* sizes.tcl.

.SUBCKT hadra_r3_1 QFLEX R RBOT RMID RTOP VGND VNB VPB VPWR
*.PININFO QFLEX:I R:O RBOT:I RMID:I RTOP:I VGND:I VNB:I VPB:I VPWR:I

* AOI211: RN = !(RTOP | RMID | QFLEX & RBOT)
Xaoi_rtop_n RN RTOP VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xaoi_rmid_n RN RMID VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xaoi_rtop_p P1 RTOP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.95 l=0.15
Xaoi_rmid_p P2 RMID P1 VPB sky130_fd_pr__pfet_01v8 w=0.91 l=0.15
Xaoi_qflex_n RN QFLEX S VNB sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15
Xaoi_rbot_n S RBOT VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
Xaoi_qflex_p RN QFLEX P2 VPB sky130_fd_pr__pfet_01v8 w=0.47 l=0.15
Xaoi_rbot_p RN RBOT P2 VPB sky130_fd_pr__pfet_01v8 w=0.58 l=0.15

* output inverter
Xinv_n R RN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
Xinv_p R RN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.ENDS hadra_r3_1
