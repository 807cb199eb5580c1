* Energy cross-check of char_and_or into 20 fF on each output at tt
*
* Written apart from char/characterise.tcl. tests/char.test copies it
* into a run folder with header.spice (the tt models), options.spice and
* char_and_or.spice, which the includes below read.
*
* Two instances, each with supplies of its own, hold B high (b1) and low
* (b0). In each, A rises at 1 us and falls at 13 us, each ramp 83.33 ns
* rail to rail (50 ns from 20 % to 80 %). Each half is integrated from
* its edge to its end, 11 us later, on VPWR and VPB apart, and the
* standing current at the end of each half is taken off over the same
* 11 us. A moves X alone with B high and Y alone with B low, so one C V2
* (5 fJ) comes off each rise.

.include header.spice
.include options.spice
.include char_and_or.spice

va a 0 pwl(0 0 1u 0 1.083333u 0.5 13u 0.5 13.083333u 0)
vhigh high 0 0.5

vpwr_b1 vpwr_b1 0 0.5
vpb_b1 vpb_b1 0 0.5
xb1 a high 0 0 vpb_b1 vpwr_b1 x_b1 y_b1 char_and_or
cx_b1 x_b1 0 20f
cy_b1 y_b1 0 20f

vpwr_b0 vpwr_b0 0 0.5
vpb_b0 vpb_b0 0 0.5
xb0 a 0 0 0 vpb_b0 vpwr_b0 x_b0 y_b0 char_and_or
cx_b0 x_b0 0 20f
cy_b0 y_b0 0 20f

.option method=gear
.tran 0.1n 24u 0 0.5n

.meas tran q_rise_vpwr_b1 integ i(vpwr_b1) from=1u to=12u
.meas tran q_rise_vpb_b1 integ i(vpb_b1) from=1u to=12u
.meas tran i_rise_vpwr_b1 find i(vpwr_b1) at=12u
.meas tran i_rise_vpb_b1 find i(vpb_b1) at=12u
.meas tran q_fall_vpwr_b1 integ i(vpwr_b1) from=13u to=24u
.meas tran q_fall_vpb_b1 integ i(vpb_b1) from=13u to=24u
.meas tran i_fall_vpwr_b1 find i(vpwr_b1) at=24u
.meas tran i_fall_vpb_b1 find i(vpb_b1) at=24u
.meas tran x_after_rise_b1 find v(x_b1) at=12u
.meas tran y_after_rise_b1 find v(y_b1) at=12u
.meas tran x_after_fall_b1 find v(x_b1) at=24u
.meas tran y_after_fall_b1 find v(y_b1) at=24u

.meas tran q_rise_vpwr_b0 integ i(vpwr_b0) from=1u to=12u
.meas tran q_rise_vpb_b0 integ i(vpb_b0) from=1u to=12u
.meas tran i_rise_vpwr_b0 find i(vpwr_b0) at=12u
.meas tran i_rise_vpb_b0 find i(vpb_b0) at=12u
.meas tran q_fall_vpwr_b0 integ i(vpwr_b0) from=13u to=24u
.meas tran q_fall_vpb_b0 integ i(vpb_b0) from=13u to=24u
.meas tran i_fall_vpwr_b0 find i(vpwr_b0) at=24u
.meas tran i_fall_vpb_b0 find i(vpb_b0) at=24u
.meas tran x_after_rise_b0 find v(x_b0) at=12u
.meas tran y_after_rise_b0 find v(y_b0) at=12u
.meas tran x_after_fall_b0 find v(x_b0) at=24u
.meas tran y_after_fall_b0 find v(y_b0) at=24u

.meas tran internal_rise_b1 param='-0.5 * (q_rise_vpwr_b1 + q_rise_vpb_b1 - (i_rise_vpwr_b1 + i_rise_vpb_b1) * 11e-6) - 20e-15 * 0.5 * 0.5'
.meas tran internal_fall_b1 param='-0.5 * (q_fall_vpwr_b1 + q_fall_vpb_b1 - (i_fall_vpwr_b1 + i_fall_vpb_b1) * 11e-6)'
.meas tran internal_rise_b0 param='-0.5 * (q_rise_vpwr_b0 + q_rise_vpb_b0 - (i_rise_vpwr_b0 + i_rise_vpb_b0) * 11e-6) - 20e-15 * 0.5 * 0.5'
.meas tran internal_fall_b0 param='-0.5 * (q_fall_vpwr_b0 + q_fall_vpb_b0 - (i_fall_vpwr_b0 + i_fall_vpb_b0) * 11e-6)'

.end
