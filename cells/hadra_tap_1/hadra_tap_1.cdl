* hadra_tap_1 schematic
* A well tap: no devices, the wells are tied to the rails in the layout.

.SUBCKT hadra_tap_1 VGND VPWR
.ENDS hadra_tap_1
