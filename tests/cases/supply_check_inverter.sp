* Transfer curve of the minimum inverter
*
* Written apart from benches/supply.tcl. tests/supply.test copies it into a
* run folder with header.spice (the corner's models), options.spice and
* supply_inverter.spice, and reads the printed table.

.include header.spice
.include options.spice
.include supply_inverter.spice

vpwr vpwr 0 0.5
vin a 0 0
x1 a 0 0 vpwr vpwr y supply_inverter

.dc vin 0 0.5 1m
.print dc v(y)

.end
