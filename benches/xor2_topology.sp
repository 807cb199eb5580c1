* XOR2 topology study at 0.5 V
* Two schematics of X = A ^ B with every nfet_01v8_lvt at 0.42 um and every
* pfet_01v8 at 1.00 um, and the extracted hadra_xor2_1 beside them, driven
* through the same eight single-input steps.

.subckt xor2_nand_oai_inv A B X VPWR VGND
Xnand_a_n s A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnand_b_n n1 B s VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnand_a_p n1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xnand_b_p n1 B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xoai_a_n xn A m VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xoai_b_n xn B m VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xoai_c_n m n1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xoai_a_p p1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xoai_b_p xn B p1 VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xoai_c_p xn n1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xinv_n X xn VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xinv_p X xn VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends

.subckt xor2_nor_aoi A B X VPWR VGND
Xnor_a_n t A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnor_b_n t B VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xnor_a_p u A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xnor_b_p t B u VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xaoi_a_n q A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xaoi_b_n X B q VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xaoi_c_n X t VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xaoi_a_p r A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xaoi_b_p r B VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
Xaoi_c_p X t r VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends

* stimulus: a 50 ns (20 % to 80 %) ramp every step (4 us at tt) through
* 00 10 11 01 00 01 11 10 00, every input edge with either side level
.param step=4u ramp=83.3n cl=4f
vsup12 vp12 0 {vdd}
vsup10 vp10 0 {vdd}
vsupc vpc 0 {vdd}
va A 0 pwl(0 0 '1*step' 0 '1*step+ramp' {vdd} '3*step' {vdd} '3*step+ramp' 0
+ '6*step' 0 '6*step+ramp' {vdd} '8*step' {vdd} '8*step+ramp' 0)
vb B 0 pwl(0 0 '2*step' 0 '2*step+ramp' {vdd} '4*step' {vdd} '4*step+ramp' 0
+ '5*step' 0 '5*step+ramp' {vdd} '7*step' {vdd} '7*step+ramp' 0)
x12 A B Y12 vp12 0 xor2_nand_oai_inv
x10 A B Y10 vp10 0 xor2_nor_aoi
cl12 Y12 0 {cl}
cl10 Y10 0 {cl}
xcell A B 0 0 vpc vpc Yc hadra_xor2_1
clc Yc 0 {cl}

.tran {step/4000} {9*step}

* delay of every step, worst of the eight, and energy per output edge
.meas tran s1_12 trig v(A) val='vdd/2' rise=1 targ v(Y12) val='vdd/2' rise=1
.meas tran s2_12 trig v(B) val='vdd/2' rise=1 targ v(Y12) val='vdd/2' fall=1
.meas tran s3_12 trig v(A) val='vdd/2' fall=1 targ v(Y12) val='vdd/2' rise=2
.meas tran s4_12 trig v(B) val='vdd/2' fall=1 targ v(Y12) val='vdd/2' fall=2
.meas tran s5_12 trig v(B) val='vdd/2' rise=2 targ v(Y12) val='vdd/2' rise=3
.meas tran s6_12 trig v(A) val='vdd/2' rise=2 targ v(Y12) val='vdd/2' fall=3
.meas tran s7_12 trig v(B) val='vdd/2' fall=2 targ v(Y12) val='vdd/2' rise=4
.meas tran s8_12 trig v(A) val='vdd/2' fall=2 targ v(Y12) val='vdd/2' fall=4
.meas tran s1_10 trig v(A) val='vdd/2' rise=1 targ v(Y10) val='vdd/2' rise=1
.meas tran s2_10 trig v(B) val='vdd/2' rise=1 targ v(Y10) val='vdd/2' fall=1
.meas tran s3_10 trig v(A) val='vdd/2' fall=1 targ v(Y10) val='vdd/2' rise=2
.meas tran s4_10 trig v(B) val='vdd/2' fall=1 targ v(Y10) val='vdd/2' fall=2
.meas tran s5_10 trig v(B) val='vdd/2' rise=2 targ v(Y10) val='vdd/2' rise=3
.meas tran s6_10 trig v(A) val='vdd/2' rise=2 targ v(Y10) val='vdd/2' fall=3
.meas tran s7_10 trig v(B) val='vdd/2' fall=2 targ v(Y10) val='vdd/2' rise=4
.meas tran s8_10 trig v(A) val='vdd/2' fall=2 targ v(Y10) val='vdd/2' fall=4
.meas tran s1_c trig v(A) val='vdd/2' rise=1 targ v(Yc) val='vdd/2' rise=1
.meas tran s2_c trig v(B) val='vdd/2' rise=1 targ v(Yc) val='vdd/2' fall=1
.meas tran s3_c trig v(A) val='vdd/2' fall=1 targ v(Yc) val='vdd/2' rise=2
.meas tran s4_c trig v(B) val='vdd/2' fall=1 targ v(Yc) val='vdd/2' fall=2
.meas tran s5_c trig v(B) val='vdd/2' rise=2 targ v(Yc) val='vdd/2' rise=3
.meas tran s6_c trig v(A) val='vdd/2' rise=2 targ v(Yc) val='vdd/2' fall=3
.meas tran s7_c trig v(B) val='vdd/2' fall=2 targ v(Yc) val='vdd/2' rise=4
.meas tran s8_c trig v(A) val='vdd/2' fall=2 targ v(Yc) val='vdd/2' fall=4
.meas tran q_12 integ i(vsup12) from=0 to='9*step'
.meas tran q_10 integ i(vsup10) from=0 to='9*step'
.meas tran q_c integ i(vsupc) from=0 to='9*step'
.meas tran nand_oai_inv_delay_ns param='1e9*max(max(max(s1_12,s2_12),max(s3_12,s4_12)),max(max(s5_12,s6_12),max(s7_12,s8_12)))'
.meas tran nor_aoi_delay_ns param='1e9*max(max(max(s1_10,s2_10),max(s3_10,s4_10)),max(max(s5_10,s6_10),max(s7_10,s8_10)))'
.meas tran hadra_xor2_1_delay_ns param='1e9*max(max(max(s1_c,s2_c),max(s3_c,s4_c)),max(max(s5_c,s6_c),max(s7_c,s8_c)))'
.meas tran nand_oai_inv_energy_fj param='-q_12*vdd*1e15/8'
.meas tran nor_aoi_energy_fj param='-q_10*vdd*1e15/8'
.meas tran hadra_xor2_1_energy_fj param='-q_c*vdd*1e15/8'
.meas tran nand_oai_inv_j_fj_ns param='nand_oai_inv_delay_ns*nand_oai_inv_energy_fj'
.meas tran nor_aoi_j_fj_ns param='nor_aoi_delay_ns*nor_aoi_energy_fj'
.meas tran hadra_xor2_1_j_fj_ns param='hadra_xor2_1_delay_ns*hadra_xor2_1_energy_fj'
.end
