* Drive cross-check of hadra_xor2_2 at tt
*
* Written apart from benches/drive.tcl. tests/drive.test copies it
* into a run folder with header.spice (the tt models), options.spice and
* the extracted hadra_xor2_2.spice, which the includes below read.
*
* Each edge starts from the operating point, so every internal node has
* settled before its input moves. The input ramps 50 ns from 20 % to 80 %
* of 0.5 V, 83.33 ns rail to rail, from 100 ns on.

.include header.spice
.include options.spice
.include hadra_xor2_2.spice

vpwr vpwr 0 0.5
vlow low 0 0
vhigh high 0 0.5
vup up 0 pwl(0 0 100n 0 183.333n 0.5)
vdown down 0 pwl(0 0.5 100n 0.5 183.333n 0)

* A toggles with B at 0, so X follows A
xa_rise_4 up low 0 0 vpwr vpwr a_rise_4 hadra_xor2_2
ca_rise_4 a_rise_4 0 4f
xa_fall_4 down low 0 0 vpwr vpwr a_fall_4 hadra_xor2_2
ca_fall_4 a_fall_4 0 4f
xa_rise_16 up low 0 0 vpwr vpwr a_rise_16 hadra_xor2_2
ca_rise_16 a_rise_16 0 16f
xa_fall_16 down low 0 0 vpwr vpwr a_fall_16 hadra_xor2_2
ca_fall_16 a_fall_16 0 16f

* B toggles with A at 1, so X is the inverse of B
xb_fall_4 high up 0 0 vpwr vpwr b_fall_4 hadra_xor2_2
cb_fall_4 b_fall_4 0 4f
xb_rise_4 high down 0 0 vpwr vpwr b_rise_4 hadra_xor2_2
cb_rise_4 b_rise_4 0 4f
xb_fall_16 high up 0 0 vpwr vpwr b_fall_16 hadra_xor2_2
cb_fall_16 b_fall_16 0 16f
xb_rise_16 high down 0 0 vpwr vpwr b_rise_16 hadra_xor2_2
cb_rise_16 b_rise_16 0 16f

.tran 1n 1.5u

.meas tran a_rise_4 trig v(up) val=0.25 rise=1 targ v(a_rise_4) val=0.25 rise=1
.meas tran a_fall_4 trig v(down) val=0.25 fall=1 targ v(a_fall_4) val=0.25 fall=1
.meas tran a_rise_16 trig v(up) val=0.25 rise=1 targ v(a_rise_16) val=0.25 rise=1
.meas tran a_fall_16 trig v(down) val=0.25 fall=1 targ v(a_fall_16) val=0.25 fall=1
.meas tran b_fall_4 trig v(up) val=0.25 rise=1 targ v(b_fall_4) val=0.25 fall=1
.meas tran b_rise_4 trig v(down) val=0.25 fall=1 targ v(b_rise_4) val=0.25 rise=1
.meas tran b_fall_16 trig v(up) val=0.25 rise=1 targ v(b_fall_16) val=0.25 fall=1
.meas tran b_rise_16 trig v(down) val=0.25 fall=1 targ v(b_rise_16) val=0.25 rise=1

.end
