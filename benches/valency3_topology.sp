* Valency-3 topology study at 0.5 V
* Candidate circuits of R = RTOP | RMID | QFLEX & RBOT and
* Q = QTOP & QMID & (RFLEX | QBOT) at equal total width: 2.52 um of
* nfet_01v8_lvt and 4.80 um of pull-up in each circuit, spread evenly over
* its devices. hadra_r3_1 and hadra_rq3_1 are not drawn yet, so the
* extracted hadra_lingh_1 and hadra_hypq_1 run as reference rows through
* the walks of benches/initial_stage_topology.sp.

* R as an AOI211 into an inverter, 5 nfets at 0.504 um and 5 pfets at 0.96 um
* The pull-up stack runs from VPWR through RTOP and RMID to QFLEX || RBOT at RN.
.subckt r_aoi_inv RTOP RMID QFLEX RBOT R VPWR VGND
Xaoi_top_n rn RTOP VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_mid_n rn RMID VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_flex_n s QFLEX VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_bot_n rn RBOT s VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_top_p p1 RTOP VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xaoi_mid_p p2 RMID p1 VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xaoi_flex_p rn QFLEX p2 VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xaoi_bot_p rn RBOT p2 VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xinv_n R rn VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xinv_p R rn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends

* R as NAND2(NOR2(RTOP, RMID), NAND2(QFLEX, RBOT)), 6 nfets at 0.42 um and 6 pfets at 0.80 um
.subckt r_two_level RTOP RMID QFLEX RBOT R VPWR VGND
Xnor_top_n a RTOP VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnor_mid_n a RMID VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnor_top_p t RTOP VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xnor_mid_p a RMID t VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xnand_flex_n s QFLEX VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnand_bot_n b RBOT s VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnand_flex_p b QFLEX VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xnand_bot_p b RBOT VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_b_n so b VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_a_n R a so VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_a_p R a VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_b_p R b VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
.ends

* Q as an OAI211 into an inverter, 5 nfets at 0.504 um and 5 pfets at 0.96 um
* The pull-down stack runs from VGND through QTOP and QMID to RFLEX || QBOT at QN.
.subckt q_oai_inv QTOP QMID RFLEX QBOT Q VPWR VGND
Xoai_top_n m1 QTOP VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_mid_n m2 QMID m1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_flex_n qn RFLEX m2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_bot_n qn QBOT m2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_top_p qn QTOP VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xoai_mid_p qn QMID VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xoai_flex_p t RFLEX VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xoai_bot_p qn QBOT t VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xinv_n Q qn VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xinv_p Q qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends

* Q as NOR2(NAND2(QTOP, QMID), NOR2(RFLEX, QBOT)), 6 nfets at 0.42 um and 6 pfets at 0.80 um
.subckt q_two_level QTOP QMID RFLEX QBOT Q VPWR VGND
Xnand_top_n s QTOP VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnand_mid_n a QMID s VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnand_top_p a QTOP VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xnand_mid_p a QMID VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xnor_flex_n c RFLEX VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnor_bot_n c QBOT VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnor_flex_p t RFLEX VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xnor_bot_p c QBOT t VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_c_n Q c VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_a_n Q a VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_c_p to c VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_a_p Q a to VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
.ends

* stimulus: a 50 ns (20 % to 80 %) ramp every step (4 us at tt)
* R inputs (RTOP RMID QFLEX RBOT) from 0001 through QFLEX+ RBOT- RBOT+ QFLEX-
* RTOP+ RTOP- RMID+ RMID-, every edge through one path of both stages
.param step=4u ramp=83.3n cl=4f
vrtop rtop 0 pwl(0 0 '5*step' 0 '5*step+ramp' {vdd} '6*step' {vdd} '6*step+ramp' 0)
vrmid rmid 0 pwl(0 0 '7*step' 0 '7*step+ramp' {vdd} '8*step' {vdd} '8*step+ramp' 0)
vqflex qflex 0 pwl(0 0 '1*step' 0 '1*step+ramp' {vdd} '4*step' {vdd} '4*step+ramp' 0)
vrbot rbot 0 pwl(0 {vdd} '2*step' {vdd} '2*step+ramp' 0 '3*step' 0 '3*step+ramp' {vdd})

* Q inputs (QTOP QMID RFLEX QBOT) from 1110 through RFLEX- QBOT+ QBOT- RFLEX+
* QTOP- QTOP+ QMID- QMID+, the mirror of the R walk
vqtop qtop 0 pwl(0 {vdd} '5*step' {vdd} '5*step+ramp' 0 '6*step' 0 '6*step+ramp' {vdd})
vqmid qmid 0 pwl(0 {vdd} '7*step' {vdd} '7*step+ramp' 0 '8*step' 0 '8*step+ramp' {vdd})
vrflex rflex 0 pwl(0 {vdd} '1*step' {vdd} '1*step+ramp' 0 '4*step' 0 '4*step+ramp' {vdd})
vqbot qbot 0 pwl(0 0 '2*step' 0 '2*step+ramp' {vdd} '3*step' {vdd} '3*step+ramp' 0)

* reference H inputs (A2 B2 A1 B1), the walk of the initial-stage study
vla2 la2 0 pwl(0 0 '1*step' 0 '1*step+ramp' {vdd} '4*step' {vdd} '4*step+ramp' 0)
vlb2 lb2 0 pwl(0 {vdd} '2*step' {vdd} '2*step+ramp' 0 '3*step' 0 '3*step+ramp' {vdd})
vla1 la1 0 pwl(0 {vdd} '6*step' {vdd} '6*step+ramp' 0 '7*step' 0 '7*step+ramp' {vdd})
vlb1 lb1 0 pwl(0 0 '5*step' 0 '5*step+ramp' {vdd} '8*step' {vdd} '8*step+ramp' 0)

* reference Q inputs (A2 B2 A1 B1), the walk of the initial-stage study
vqa2 qa2 0 pwl(0 0 '1*step' 0 '1*step+ramp' {vdd} '2*step' {vdd} '2*step+ramp' 0
+ '6*step' 0 '6*step+ramp' {vdd})
vqb2 qb2 0 pwl(0 0 '3*step' 0 '3*step+ramp' {vdd} '4*step' {vdd} '4*step+ramp' 0)
vqa1 qa1 0 pwl(0 {vdd} '5*step' {vdd} '5*step+ramp' 0 '7*step' 0 '7*step+ramp' {vdd}
+ '8*step' {vdd} '8*step+ramp' 0)
vqb1 qb1 0 pwl(0 0 '9*step' 0 '9*step+ramp' {vdd} '10*step' {vdd} '10*step+ramp' 0)

* circuits, each on a supply of its own
vsup_ra vp_ra 0 {vdd}
vsup_rt vp_rt 0 {vdd}
vsup_qo vp_qo 0 {vdd}
vsup_qt vp_qt 0 {vdd}
vsup_lc vp_lc 0 {vdd}
vsup_qc vp_qc 0 {vdd}
xra rtop rmid qflex rbot r_ra vp_ra 0 r_aoi_inv
xrt rtop rmid qflex rbot r_rt vp_rt 0 r_two_level
xqo qtop qmid rflex qbot q_qo vp_qo 0 q_oai_inv
xqt qtop qmid rflex qbot q_qt vp_qt 0 q_two_level
cra r_ra 0 {cl}
crt r_rt 0 {cl}
cqo q_qo 0 {cl}
cqt q_qt 0 {cl}
xlc la1 la2 lb1 lb2 h_lc 0 0 vp_lc vp_lc hadra_lingh_1
xqc qa1 qa2 qb1 qb2 q_qc 0 0 vp_qc vp_qc hadra_hypq_1
clc h_lc 0 {cl}
cqc q_qc 0 {cl}

* eleven steps, the length of the reference Q walk
.tran {step/4000} {11*step}

* R: delay of each of the eight steps, worst of the eight
.meas tran r1_ra trig v(qflex) val='vdd/2' rise=1 targ v(r_ra) val='vdd/2' rise=1
.meas tran r2_ra trig v(rbot) val='vdd/2' fall=1 targ v(r_ra) val='vdd/2' fall=1
.meas tran r3_ra trig v(rbot) val='vdd/2' rise=1 targ v(r_ra) val='vdd/2' rise=2
.meas tran r4_ra trig v(qflex) val='vdd/2' fall=1 targ v(r_ra) val='vdd/2' fall=2
.meas tran r5_ra trig v(rtop) val='vdd/2' rise=1 targ v(r_ra) val='vdd/2' rise=3
.meas tran r6_ra trig v(rtop) val='vdd/2' fall=1 targ v(r_ra) val='vdd/2' fall=3
.meas tran r7_ra trig v(rmid) val='vdd/2' rise=1 targ v(r_ra) val='vdd/2' rise=4
.meas tran r8_ra trig v(rmid) val='vdd/2' fall=1 targ v(r_ra) val='vdd/2' fall=4
.meas tran r1_rt trig v(qflex) val='vdd/2' rise=1 targ v(r_rt) val='vdd/2' rise=1
.meas tran r2_rt trig v(rbot) val='vdd/2' fall=1 targ v(r_rt) val='vdd/2' fall=1
.meas tran r3_rt trig v(rbot) val='vdd/2' rise=1 targ v(r_rt) val='vdd/2' rise=2
.meas tran r4_rt trig v(qflex) val='vdd/2' fall=1 targ v(r_rt) val='vdd/2' fall=2
.meas tran r5_rt trig v(rtop) val='vdd/2' rise=1 targ v(r_rt) val='vdd/2' rise=3
.meas tran r6_rt trig v(rtop) val='vdd/2' fall=1 targ v(r_rt) val='vdd/2' fall=3
.meas tran r7_rt trig v(rmid) val='vdd/2' rise=1 targ v(r_rt) val='vdd/2' rise=4
.meas tran r8_rt trig v(rmid) val='vdd/2' fall=1 targ v(r_rt) val='vdd/2' fall=4

* Q: delay of each of the eight steps, worst of the eight
.meas tran q1_qo trig v(rflex) val='vdd/2' fall=1 targ v(q_qo) val='vdd/2' fall=1
.meas tran q2_qo trig v(qbot) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=1
.meas tran q3_qo trig v(qbot) val='vdd/2' fall=1 targ v(q_qo) val='vdd/2' fall=2
.meas tran q4_qo trig v(rflex) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=2
.meas tran q5_qo trig v(qtop) val='vdd/2' fall=1 targ v(q_qo) val='vdd/2' fall=3
.meas tran q6_qo trig v(qtop) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=3
.meas tran q7_qo trig v(qmid) val='vdd/2' fall=1 targ v(q_qo) val='vdd/2' fall=4
.meas tran q8_qo trig v(qmid) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=4
.meas tran q1_qt trig v(rflex) val='vdd/2' fall=1 targ v(q_qt) val='vdd/2' fall=1
.meas tran q2_qt trig v(qbot) val='vdd/2' rise=1 targ v(q_qt) val='vdd/2' rise=1
.meas tran q3_qt trig v(qbot) val='vdd/2' fall=1 targ v(q_qt) val='vdd/2' fall=2
.meas tran q4_qt trig v(rflex) val='vdd/2' rise=1 targ v(q_qt) val='vdd/2' rise=2
.meas tran q5_qt trig v(qtop) val='vdd/2' fall=1 targ v(q_qt) val='vdd/2' fall=3
.meas tran q6_qt trig v(qtop) val='vdd/2' rise=1 targ v(q_qt) val='vdd/2' rise=3
.meas tran q7_qt trig v(qmid) val='vdd/2' fall=1 targ v(q_qt) val='vdd/2' fall=4
.meas tran q8_qt trig v(qmid) val='vdd/2' rise=1 targ v(q_qt) val='vdd/2' rise=4

* reference H: delay of each of the eight steps
.meas tran l1_lc trig v(la2) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=1
.meas tran l2_lc trig v(lb2) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=1
.meas tran l3_lc trig v(lb2) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=2
.meas tran l4_lc trig v(la2) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=2
.meas tran l5_lc trig v(lb1) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=3
.meas tran l6_lc trig v(la1) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=3
.meas tran l7_lc trig v(la1) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=4
.meas tran l8_lc trig v(lb1) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=4

* reference Q: delay of each of the eight steps that move it
.meas tran q1_qc trig v(qa2) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=1
.meas tran q2_qc trig v(qa2) val='vdd/2' fall=1 targ v(q_qc) val='vdd/2' fall=1
.meas tran q3_qc trig v(qb2) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=2
.meas tran q4_qc trig v(qb2) val='vdd/2' fall=1 targ v(q_qc) val='vdd/2' fall=2
.meas tran q5_qc trig v(qa1) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=3
.meas tran q6_qc trig v(qa1) val='vdd/2' fall=2 targ v(q_qc) val='vdd/2' fall=3
.meas tran q7_qc trig v(qb1) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=4
.meas tran q8_qc trig v(qb1) val='vdd/2' fall=1 targ v(q_qc) val='vdd/2' fall=4

* charge from each supply over the whole run, per output edge
.meas tran c_ra integ i(vsup_ra) from=0 to='11*step'
.meas tran c_rt integ i(vsup_rt) from=0 to='11*step'
.meas tran c_qo integ i(vsup_qo) from=0 to='11*step'
.meas tran c_qt integ i(vsup_qt) from=0 to='11*step'
.meas tran c_lc integ i(vsup_lc) from=0 to='11*step'
.meas tran c_qc integ i(vsup_qc) from=0 to='11*step'

.meas tran r_aoi_inv_delay_ns param='1e9*max(max(max(r1_ra,r2_ra),max(r3_ra,r4_ra)),max(max(r5_ra,r6_ra),max(r7_ra,r8_ra)))'
.meas tran r_two_level_delay_ns param='1e9*max(max(max(r1_rt,r2_rt),max(r3_rt,r4_rt)),max(max(r5_rt,r6_rt),max(r7_rt,r8_rt)))'
.meas tran q_oai_inv_delay_ns param='1e9*max(max(max(q1_qo,q2_qo),max(q3_qo,q4_qo)),max(max(q5_qo,q6_qo),max(q7_qo,q8_qo)))'
.meas tran q_two_level_delay_ns param='1e9*max(max(max(q1_qt,q2_qt),max(q3_qt,q4_qt)),max(max(q5_qt,q6_qt),max(q7_qt,q8_qt)))'
.meas tran hadra_lingh_1_delay_ns param='1e9*max(max(max(l1_lc,l2_lc),max(l3_lc,l4_lc)),max(max(l5_lc,l6_lc),max(l7_lc,l8_lc)))'
.meas tran hadra_hypq_1_delay_ns param='1e9*max(max(max(q1_qc,q2_qc),max(q3_qc,q4_qc)),max(max(q5_qc,q6_qc),max(q7_qc,q8_qc)))'
.meas tran r_aoi_inv_energy_fj param='-c_ra*vdd*1e15/8'
.meas tran r_two_level_energy_fj param='-c_rt*vdd*1e15/8'
.meas tran q_oai_inv_energy_fj param='-c_qo*vdd*1e15/8'
.meas tran q_two_level_energy_fj param='-c_qt*vdd*1e15/8'
.meas tran hadra_lingh_1_energy_fj param='-c_lc*vdd*1e15/8'
.meas tran hadra_hypq_1_energy_fj param='-c_qc*vdd*1e15/8'
.meas tran r_aoi_inv_j_fj_ns param='r_aoi_inv_delay_ns*r_aoi_inv_energy_fj'
.meas tran r_two_level_j_fj_ns param='r_two_level_delay_ns*r_two_level_energy_fj'
.meas tran q_oai_inv_j_fj_ns param='q_oai_inv_delay_ns*q_oai_inv_energy_fj'
.meas tran q_two_level_j_fj_ns param='q_two_level_delay_ns*q_two_level_energy_fj'
.meas tran hadra_lingh_1_j_fj_ns param='hadra_lingh_1_delay_ns*hadra_lingh_1_energy_fj'
.meas tran hadra_hypq_1_j_fj_ns param='hadra_hypq_1_delay_ns*hadra_hypq_1_energy_fj'
.end
