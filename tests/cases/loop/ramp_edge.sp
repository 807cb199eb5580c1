* Straight-ramp rise of X in hadra_xor2_1 at tt
*
* The edge of check_edge.sp with A driven by a straight ramp instead of an
* inverter. tests/loop_runs.test copies it into a run folder with
* header.spice, options.spice and cell.spice, which includes the extracted
* netlist and sets slew, the ramp's 20 % to 80 % time. B is held at 0 and
* X carries 4 fF. The deck prints the delay from A to X.

.include header.spice
.include options.spice
.include cell.spice

vcell vp 0 0.5
va a 0 pwl(0 0 100n 0 {100n + slew / 0.6} 0.5 10u 0.5)
vb b 0 0

x1 a b 0 0 vp vp x hadra_xor2_1
cload x 0 4f

.control
tran 0.1n 5u 0 0.5n
meas tran pin_delay trig v(a) val=0.25 rise=1 targ v(x) val=0.25 rise=1
.endc
.end
