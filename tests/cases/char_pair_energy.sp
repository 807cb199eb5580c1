* Energy cross-check of char_pair into 20 fF on each output at tt
*
* Written apart from char/characterise.tcl. tests/char.test copies it
* into a run folder with header.spice (the tt models), options.spice and
* char_pair.spice, which the includes below read.
*
* A rises at 1 us and falls at 13 us, each ramp 83.33 ns rail to rail
* (50 ns from 20 % to 80 %). Each half is integrated from its edge to
* its end, 11 us later, on VPWR and VPB apart, and the standing current
* at the end of each half is taken off over the same 11 us. X and Y both
* rise with A, so the supply charges both loads then, and 2 C V2 (10 fJ)
* comes off the rise alone.

.include header.spice
.include options.spice
.include char_pair.spice

vpwr vpwr 0 0.5
vpb vpb 0 0.5
va a 0 pwl(0 0 1u 0 1.083333u 0.5 13u 0.5 13.083333u 0)
xpair a 0 0 vpb vpwr x y char_pair
cx x 0 20f
cy y 0 20f

.option method=gear
.tran 0.1n 24u 0 0.5n

.meas tran q_rise_vpwr integ i(vpwr) from=1u to=12u
.meas tran q_rise_vpb integ i(vpb) from=1u to=12u
.meas tran i_rise_vpwr find i(vpwr) at=12u
.meas tran i_rise_vpb find i(vpb) at=12u
.meas tran q_fall_vpwr integ i(vpwr) from=13u to=24u
.meas tran q_fall_vpb integ i(vpb) from=13u to=24u
.meas tran i_fall_vpwr find i(vpwr) at=24u
.meas tran i_fall_vpb find i(vpb) at=24u
.meas tran x_after_rise find v(x) at=12u
.meas tran y_after_rise find v(y) at=12u
.meas tran x_after_fall find v(x) at=24u
.meas tran y_after_fall find v(y) at=24u

.meas tran supply_rise param='-0.5 * (q_rise_vpwr + q_rise_vpb - (i_rise_vpwr + i_rise_vpb) * 11e-6)'
.meas tran supply_fall param='-0.5 * (q_fall_vpwr + q_fall_vpb - (i_fall_vpwr + i_fall_vpb) * 11e-6)'
.meas tran internal_rise param='supply_rise - 2 * 20e-15 * 0.5 * 0.5'
.meas tran internal_fall param='supply_fall'

.end
