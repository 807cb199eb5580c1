# Sampler rails one grid step high

# Draw the flow's rails 5 nm above their heights, the least shift on the
# manufacturing grid.
source [file join [file dirname [info script]] .. .. .. block supplies.tcl]
define_pdn_grid -name core -voltage_domains CORE -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.48 -pitch 5.44 -offset 0.005 -nets VGND -extend_to_boundary
add_pdn_stripe -grid core -layer met1 -width 0.48 -pitch 5.44 -offset 2.725 -nets VPWR -extend_to_boundary
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.6 -offset 6.8
add_pdn_connect -grid core -layers {met1 met4}
pdngen
