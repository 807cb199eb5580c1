* Leakage of hadra_xor2_1 with A at 0 and B at 1, at tt
*
* Written apart from sizing/bench.tcl and char/characterise.tcl.
* tests/loop_runs.test copies it into a run folder with header.spice (the
* tt models), options.spice and cell.spice, which includes the extracted
* netlist. Ideal sources hold A at 0 V and B at 0.5 V, so X should sit at
* 0.5 V. One 0.5 V source feeds VPWR and, through a 0 V source, VPB. X
* carries nothing. The deck prints the supply current, the n-well's share
* of it, the current of the source on B and the level of X.

.include header.spice
.include options.spice
.include cell.spice

* supply and n-well
vpwr vp 0 0.5
vwell vp vw 0

* input state A=0 B=1
va a 0 0
vb b 0 0.5

x1 a b 0 0 vw vp x hadra_xor2_1

.control
op
let supply_a = i(vpwr)
let well_a = i(vwell)
let input_b_a = i(vb)
let x_v = v(x)
print supply_a
print well_a
print input_b_a
print x_v
quit
.endc
.end
