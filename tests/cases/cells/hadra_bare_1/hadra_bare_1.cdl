* Schematic without devices and without a width vector, as a tap has

.SUBCKT hadra_bare_1 VGND VPWR
.ENDS hadra_bare_1
