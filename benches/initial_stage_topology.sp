* Initial-stage topology study at 0.5 V
* Candidate circuits of H = A2 & B2 | A1 & B1 and Q = (A2 | B2) & (A1 | B1)
* at equal total width: 2.52 um of nfet_01v8_lvt and 4.80 um of pull-up in
* each circuit, spread evenly over its devices. The extracted hadra_lingh_1
* and hadra_hypq_1 run beside them through the same steps.

* H as an AOI22 into an inverter, 5 nfets at 0.504 um and 5 pfets at 0.96 um
.subckt lingh_aoi_inv A1 A2 B1 B2 H VPWR VGND
Xaoi_a2_n s2 A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_b2_n hn B2 s2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_a1_n s1 A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_b1_n hn B1 s1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xaoi_a2_p p A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xaoi_b2_p p B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xaoi_a1_p hn A1 p VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xaoi_b1_p hn B1 p VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xinv_n H hn VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xinv_p H hn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends

* H as NAND2(NAND2(A2, B2), NAND2(A1, B1)), 6 nfets at 0.42 um and 6 pfets at 0.80 um
.subckt lingh_nand_nand A1 A2 B1 B2 H VPWR VGND
Xn2_a_n s2 A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xn2_b_n n2 B2 s2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xn2_a_p n2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xn2_b_p n2 B2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xn1_a_n s1 A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xn1_b_n n1 B1 s1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xn1_a_p n1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xn1_b_p n1 B1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_2_n so n2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_1_n H n1 so VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_2_p H n2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_1_p H n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
.ends

* Q as an OAI22 into an inverter, 5 nfets at 0.504 um and 5 pfets at 0.96 um
.subckt hypq_oai_inv A1 A2 B1 B2 Q VPWR VGND
Xoai_a2_n m A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_b2_n m B2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_a1_n qn A1 m VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_b1_n qn B1 m VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_a2_p t2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xoai_b2_p qn B2 t2 VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xoai_a1_p t1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xoai_b1_p qn B1 t1 VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
Xinv_n Q qn VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xinv_p Q qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends

* the same with pfet_01v8_lvt at L = 0.35 um in both two-high stacks
.subckt hypq_oai_lvt_inv A1 A2 B1 B2 Q VPWR VGND
Xoai_a2_n m A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_b2_n m B2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_a1_n qn A1 m VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_b1_n qn B1 m VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xoai_a2_p t2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35
Xoai_b2_p qn B2 t2 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35
Xoai_a1_p t1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35
Xoai_b1_p qn B1 t1 VPWR sky130_fd_pr__pfet_01v8_lvt w=0.96 l=0.35
Xinv_n Q qn VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.504 l=0.15
Xinv_p Q qn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends

* Q as NOR2(NOR2(A2, B2), NOR2(A1, B1)), 6 nfets at 0.42 um and 6 pfets at 0.80 um
.subckt hypq_nor_nor A1 A2 B1 B2 Q VPWR VGND
Xr2_a_n r2 A2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xr2_b_n r2 B2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xr2_a_p t2 A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xr2_b_p r2 B2 t2 VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xr1_a_n r1 A1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xr1_b_n r1 B1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xr1_a_p t1 A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xr1_b_p r1 B1 t1 VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_2_n Q r2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_1_n Q r1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xout_2_p to r2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
Xout_1_p Q r1 to VPWR sky130_fd_pr__pfet_01v8 w=0.80 l=0.15
.ends

* stimulus: a 50 ns (20 % to 80 %) ramp every step (4 us at tt)
* H inputs (A2 B2 A1 B1) from 0110 through A2+ B2- B2+ A2- B1+ A1- A1+ B1-,
* every input edge with its partner high and one input of the other pair high
.param step=4u ramp=83.3n cl=4f
vla2 la2 0 pwl(0 0 '1*step' 0 '1*step+ramp' {vdd} '4*step' {vdd} '4*step+ramp' 0)
vlb2 lb2 0 pwl(0 {vdd} '2*step' {vdd} '2*step+ramp' 0 '3*step' 0 '3*step+ramp' {vdd})
vla1 la1 0 pwl(0 {vdd} '6*step' {vdd} '6*step+ramp' 0 '7*step' 0 '7*step+ramp' {vdd})
vlb1 lb1 0 pwl(0 0 '5*step' 0 '5*step+ramp' {vdd} '8*step' {vdd} '8*step+ramp' 0)

* Q inputs (A2 B2 A1 B1) from 0010 through A2+ A2- B2+ B2- A1- A2+ A1+ A1- B1+ B1-,
* every input edge with its partner low and one input of the other pair high
vqa2 qa2 0 pwl(0 0 '1*step' 0 '1*step+ramp' {vdd} '2*step' {vdd} '2*step+ramp' 0
+ '6*step' 0 '6*step+ramp' {vdd})
vqb2 qb2 0 pwl(0 0 '3*step' 0 '3*step+ramp' {vdd} '4*step' {vdd} '4*step+ramp' 0)
vqa1 qa1 0 pwl(0 {vdd} '5*step' {vdd} '5*step+ramp' 0 '7*step' 0 '7*step+ramp' {vdd}
+ '8*step' {vdd} '8*step+ramp' 0)
vqb1 qb1 0 pwl(0 0 '9*step' 0 '9*step+ramp' {vdd} '10*step' {vdd} '10*step+ramp' 0)

vsup_la vp_la 0 {vdd}
vsup_ln vp_ln 0 {vdd}
vsup_qo vp_qo 0 {vdd}
vsup_ql vp_ql 0 {vdd}
vsup_qn vp_qn 0 {vdd}
vsup_lc vp_lc 0 {vdd}
vsup_qc vp_qc 0 {vdd}
xla la1 la2 lb1 lb2 h_la vp_la 0 lingh_aoi_inv
xln la1 la2 lb1 lb2 h_ln vp_ln 0 lingh_nand_nand
xqo qa1 qa2 qb1 qb2 q_qo vp_qo 0 hypq_oai_inv
xql qa1 qa2 qb1 qb2 q_ql vp_ql 0 hypq_oai_lvt_inv
xqn qa1 qa2 qb1 qb2 q_qn vp_qn 0 hypq_nor_nor
cla h_la 0 {cl}
cln h_ln 0 {cl}
cqo q_qo 0 {cl}
cql q_ql 0 {cl}
cqn q_qn 0 {cl}
xlc la1 la2 lb1 lb2 h_lc 0 0 vp_lc vp_lc hadra_lingh_1
xqc qa1 qa2 qb1 qb2 q_qc 0 0 vp_qc vp_qc hadra_hypq_1
clc h_lc 0 {cl}
cqc q_qc 0 {cl}

.tran {step/4000} {11*step}

* H: delay of each of the eight steps, worst of the eight
.meas tran l1_la trig v(la2) val='vdd/2' rise=1 targ v(h_la) val='vdd/2' rise=1
.meas tran l2_la trig v(lb2) val='vdd/2' fall=1 targ v(h_la) val='vdd/2' fall=1
.meas tran l3_la trig v(lb2) val='vdd/2' rise=1 targ v(h_la) val='vdd/2' rise=2
.meas tran l4_la trig v(la2) val='vdd/2' fall=1 targ v(h_la) val='vdd/2' fall=2
.meas tran l5_la trig v(lb1) val='vdd/2' rise=1 targ v(h_la) val='vdd/2' rise=3
.meas tran l6_la trig v(la1) val='vdd/2' fall=1 targ v(h_la) val='vdd/2' fall=3
.meas tran l7_la trig v(la1) val='vdd/2' rise=1 targ v(h_la) val='vdd/2' rise=4
.meas tran l8_la trig v(lb1) val='vdd/2' fall=1 targ v(h_la) val='vdd/2' fall=4
.meas tran l1_ln trig v(la2) val='vdd/2' rise=1 targ v(h_ln) val='vdd/2' rise=1
.meas tran l2_ln trig v(lb2) val='vdd/2' fall=1 targ v(h_ln) val='vdd/2' fall=1
.meas tran l3_ln trig v(lb2) val='vdd/2' rise=1 targ v(h_ln) val='vdd/2' rise=2
.meas tran l4_ln trig v(la2) val='vdd/2' fall=1 targ v(h_ln) val='vdd/2' fall=2
.meas tran l5_ln trig v(lb1) val='vdd/2' rise=1 targ v(h_ln) val='vdd/2' rise=3
.meas tran l6_ln trig v(la1) val='vdd/2' fall=1 targ v(h_ln) val='vdd/2' fall=3
.meas tran l7_ln trig v(la1) val='vdd/2' rise=1 targ v(h_ln) val='vdd/2' rise=4
.meas tran l8_ln trig v(lb1) val='vdd/2' fall=1 targ v(h_ln) val='vdd/2' fall=4
.meas tran l1_lc trig v(la2) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=1
.meas tran l2_lc trig v(lb2) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=1
.meas tran l3_lc trig v(lb2) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=2
.meas tran l4_lc trig v(la2) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=2
.meas tran l5_lc trig v(lb1) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=3
.meas tran l6_lc trig v(la1) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=3
.meas tran l7_lc trig v(la1) val='vdd/2' rise=1 targ v(h_lc) val='vdd/2' rise=4
.meas tran l8_lc trig v(lb1) val='vdd/2' fall=1 targ v(h_lc) val='vdd/2' fall=4

* Q: delay of each of the eight steps that move it
.meas tran q1_qo trig v(qa2) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=1
.meas tran q2_qo trig v(qa2) val='vdd/2' fall=1 targ v(q_qo) val='vdd/2' fall=1
.meas tran q3_qo trig v(qb2) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=2
.meas tran q4_qo trig v(qb2) val='vdd/2' fall=1 targ v(q_qo) val='vdd/2' fall=2
.meas tran q5_qo trig v(qa1) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=3
.meas tran q6_qo trig v(qa1) val='vdd/2' fall=2 targ v(q_qo) val='vdd/2' fall=3
.meas tran q7_qo trig v(qb1) val='vdd/2' rise=1 targ v(q_qo) val='vdd/2' rise=4
.meas tran q8_qo trig v(qb1) val='vdd/2' fall=1 targ v(q_qo) val='vdd/2' fall=4
.meas tran q1_ql trig v(qa2) val='vdd/2' rise=1 targ v(q_ql) val='vdd/2' rise=1
.meas tran q2_ql trig v(qa2) val='vdd/2' fall=1 targ v(q_ql) val='vdd/2' fall=1
.meas tran q3_ql trig v(qb2) val='vdd/2' rise=1 targ v(q_ql) val='vdd/2' rise=2
.meas tran q4_ql trig v(qb2) val='vdd/2' fall=1 targ v(q_ql) val='vdd/2' fall=2
.meas tran q5_ql trig v(qa1) val='vdd/2' rise=1 targ v(q_ql) val='vdd/2' rise=3
.meas tran q6_ql trig v(qa1) val='vdd/2' fall=2 targ v(q_ql) val='vdd/2' fall=3
.meas tran q7_ql trig v(qb1) val='vdd/2' rise=1 targ v(q_ql) val='vdd/2' rise=4
.meas tran q8_ql trig v(qb1) val='vdd/2' fall=1 targ v(q_ql) val='vdd/2' fall=4
.meas tran q1_qn trig v(qa2) val='vdd/2' rise=1 targ v(q_qn) val='vdd/2' rise=1
.meas tran q2_qn trig v(qa2) val='vdd/2' fall=1 targ v(q_qn) val='vdd/2' fall=1
.meas tran q3_qn trig v(qb2) val='vdd/2' rise=1 targ v(q_qn) val='vdd/2' rise=2
.meas tran q4_qn trig v(qb2) val='vdd/2' fall=1 targ v(q_qn) val='vdd/2' fall=2
.meas tran q5_qn trig v(qa1) val='vdd/2' rise=1 targ v(q_qn) val='vdd/2' rise=3
.meas tran q6_qn trig v(qa1) val='vdd/2' fall=2 targ v(q_qn) val='vdd/2' fall=3
.meas tran q7_qn trig v(qb1) val='vdd/2' rise=1 targ v(q_qn) val='vdd/2' rise=4
.meas tran q8_qn trig v(qb1) val='vdd/2' fall=1 targ v(q_qn) val='vdd/2' fall=4
.meas tran q1_qc trig v(qa2) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=1
.meas tran q2_qc trig v(qa2) val='vdd/2' fall=1 targ v(q_qc) val='vdd/2' fall=1
.meas tran q3_qc trig v(qb2) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=2
.meas tran q4_qc trig v(qb2) val='vdd/2' fall=1 targ v(q_qc) val='vdd/2' fall=2
.meas tran q5_qc trig v(qa1) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=3
.meas tran q6_qc trig v(qa1) val='vdd/2' fall=2 targ v(q_qc) val='vdd/2' fall=3
.meas tran q7_qc trig v(qb1) val='vdd/2' rise=1 targ v(q_qc) val='vdd/2' rise=4
.meas tran q8_qc trig v(qb1) val='vdd/2' fall=1 targ v(q_qc) val='vdd/2' fall=4

* charge from each supply over the whole walk, per output edge
.meas tran c_la integ i(vsup_la) from=0 to='11*step'
.meas tran c_ln integ i(vsup_ln) from=0 to='11*step'
.meas tran c_qo integ i(vsup_qo) from=0 to='11*step'
.meas tran c_ql integ i(vsup_ql) from=0 to='11*step'
.meas tran c_qn integ i(vsup_qn) from=0 to='11*step'
.meas tran c_lc integ i(vsup_lc) from=0 to='11*step'
.meas tran c_qc integ i(vsup_qc) from=0 to='11*step'

.meas tran lingh_aoi_inv_delay_ns param='1e9*max(max(max(l1_la,l2_la),max(l3_la,l4_la)),max(max(l5_la,l6_la),max(l7_la,l8_la)))'
.meas tran lingh_nand_nand_delay_ns param='1e9*max(max(max(l1_ln,l2_ln),max(l3_ln,l4_ln)),max(max(l5_ln,l6_ln),max(l7_ln,l8_ln)))'
.meas tran hypq_oai_inv_delay_ns param='1e9*max(max(max(q1_qo,q2_qo),max(q3_qo,q4_qo)),max(max(q5_qo,q6_qo),max(q7_qo,q8_qo)))'
.meas tran hypq_oai_lvt_inv_delay_ns param='1e9*max(max(max(q1_ql,q2_ql),max(q3_ql,q4_ql)),max(max(q5_ql,q6_ql),max(q7_ql,q8_ql)))'
.meas tran hypq_nor_nor_delay_ns param='1e9*max(max(max(q1_qn,q2_qn),max(q3_qn,q4_qn)),max(max(q5_qn,q6_qn),max(q7_qn,q8_qn)))'
.meas tran hadra_lingh_1_delay_ns param='1e9*max(max(max(l1_lc,l2_lc),max(l3_lc,l4_lc)),max(max(l5_lc,l6_lc),max(l7_lc,l8_lc)))'
.meas tran hadra_hypq_1_delay_ns param='1e9*max(max(max(q1_qc,q2_qc),max(q3_qc,q4_qc)),max(max(q5_qc,q6_qc),max(q7_qc,q8_qc)))'
.meas tran lingh_aoi_inv_energy_fj param='-c_la*vdd*1e15/8'
.meas tran lingh_nand_nand_energy_fj param='-c_ln*vdd*1e15/8'
.meas tran hypq_oai_inv_energy_fj param='-c_qo*vdd*1e15/8'
.meas tran hypq_oai_lvt_inv_energy_fj param='-c_ql*vdd*1e15/8'
.meas tran hypq_nor_nor_energy_fj param='-c_qn*vdd*1e15/8'
.meas tran hadra_lingh_1_energy_fj param='-c_lc*vdd*1e15/8'
.meas tran hadra_hypq_1_energy_fj param='-c_qc*vdd*1e15/8'
.meas tran lingh_aoi_inv_j_fj_ns param='lingh_aoi_inv_delay_ns*lingh_aoi_inv_energy_fj'
.meas tran lingh_nand_nand_j_fj_ns param='lingh_nand_nand_delay_ns*lingh_nand_nand_energy_fj'
.meas tran hypq_oai_inv_j_fj_ns param='hypq_oai_inv_delay_ns*hypq_oai_inv_energy_fj'
.meas tran hypq_oai_lvt_inv_j_fj_ns param='hypq_oai_lvt_inv_delay_ns*hypq_oai_lvt_inv_energy_fj'
.meas tran hypq_nor_nor_j_fj_ns param='hypq_nor_nor_delay_ns*hypq_nor_nor_energy_fj'
.meas tran hadra_lingh_1_j_fj_ns param='hadra_lingh_1_delay_ns*hadra_lingh_1_energy_fj'
.meas tran hadra_hypq_1_j_fj_ns param='hadra_hypq_1_delay_ns*hadra_hypq_1_energy_fj'
.end
