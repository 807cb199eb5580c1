* Inverter-driven rise of X in hadra_xor2_1 at tt
*
* Written apart from sizing/bench.tcl. tests/loop_runs.test copies it into a
* run folder with header.spice (the tt models), options.spice and cell.spice,
* which includes the extracted netlist. A rises through a minimum inverter
* whose input falls in a straight ramp of 50 ns from 20 % to 80 %, B is held
* at 0 through a second inverter, and X carries 4 fF. The deck prints the
* delay from the ramp to X, the delay and slew at A, and the energy drawn
* from both supplies over the window less their standing currents.

.include header.spice
.include options.spice
.include cell.spice

vcell vp 0 0.5
vdrive vd 0 0.5

* ramp from 100 ns, rail to rail in 50 / 0.6 ns
vramp ramp 0 pwl(0 0.5 100n 0.5 183.333n 0 10u 0)

* minimum inverters on A and B
xna a ramp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpa a ramp vd vd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnb b vd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xpb b vd vd vd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

x1 a b 0 0 vp vp x hadra_xor2_1
cload x 0 4f

.control
tran 0.1n 5u 0 0.5n
meas tran delay trig v(ramp) val=0.25 fall=1 targ v(x) val=0.25 rise=1
meas tran pin_delay trig v(a) val=0.25 rise=1 targ v(x) val=0.25 rise=1
meas tran pin_slew trig v(a) val=0.1 rise=1 targ v(a) val=0.4 rise=1
meas tran qc integ i(vcell) from=0 to=4.9995u
meas tran ic find i(vcell) at=4.9995u
meas tran qd integ i(vdrive) from=0 to=4.9995u
meas tran id find i(vdrive) at=4.9995u
let energy = -0.5 * (qc - ic * 4.9995e-6 + qd - id * 4.9995e-6)
print energy
.endc
.end
