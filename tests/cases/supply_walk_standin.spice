* Stand-in hadra_xor2_1 with set output levels
*
* X sits at standin_low when A ^ B is 0 and at standin_high when it is 1,
* both global parameters that the walk settings give.
.subckt hadra_xor2_1 A B VGND VNB VPB VPWR X
bx X VGND v = {standin_low} + ({standin_high} - {standin_low}) *
+ (u(v(A) - v(VPWR) / 2) + u(v(B) - v(VPWR) / 2) - 2 * u(v(A) - v(VPWR) / 2) * u(v(B) - v(VPWR) / 2))
.ends
