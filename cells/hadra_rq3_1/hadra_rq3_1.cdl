* hadra_rq3_1 schematic
* R = RTOP | RMID | QFLEX & RBOT as an AOI211 into an output inverter, and
* Q = QTOP & QMID & (RFLEX | QBOT) as an OAI211 into an output inverter.
* RFLEX is a port of its own. Only the w= values follow sizes.tcl.

.SUBCKT hadra_rq3_1 Q QBOT QFLEX QMID QTOP R RBOT RFLEX RMID RTOP VGND VNB VPB VPWR
*.PININFO Q:O QBOT:I QFLEX:I QMID:I QTOP:I R:O RBOT:I RFLEX:I RMID:I RTOP:I VGND:I VNB:I VPB:I VPWR:I

* AOI211: RN = !(RTOP | RMID | QFLEX & RBOT)
Xaoi_rtop_n RN RTOP VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xaoi_rmid_n RN RMID VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xaoi_qflex_n RN QFLEX S VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
Xaoi_rbot_n S RBOT VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
Xaoi_rtop_p P1 RTOP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
Xaoi_rmid_p P2 RMID P1 VPB sky130_fd_pr__pfet_01v8 w=0.90 l=0.15
Xaoi_qflex_p RN QFLEX P2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
Xaoi_rbot_p RN RBOT P2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
Xinv_n R RN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xinv_p R RN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

* OAI211: QN = !(QTOP & QMID & (RFLEX | QBOT))
Xoai_qtop_n QN QTOP QA VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
Xoai_qmid_n QA QMID QB VNB sky130_fd_pr__nfet_01v8_lvt w=0.50 l=0.15
Xoai_rflex_n QB RFLEX VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15
Xoai_qbot_n QB QBOT VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.48 l=0.15
Xoai_qtop_p QN QTOP VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
Xoai_qmid_p QN QMID VPWR VPB sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
Xoai_rflex_p QT RFLEX VPWR VPB sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xoai_qbot_p QN QBOT QT VPB sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xinv_q_n Q QN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.46 l=0.15
Xinv_q_p Q QN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.80 l=0.15

.ENDS hadra_rq3_1
